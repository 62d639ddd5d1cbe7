# Benches of the cells and the block, on the ngspice runner
