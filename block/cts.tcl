# Strobe tree kept as written

# The netlist filters, buffers and splits the strobe itself, so CTS must not
# add a tree of its own.
set_cts_config -skip_nets [get_nets strobe]
puts "cts: the strobe net and every net below it are skipped"
