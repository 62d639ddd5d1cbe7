* TMR flip-flop: one 1000 fC strike on the idle CK net while D differs from Q

* corner
.lib cornerMOShv.lib mos_{process}
.include {netlist}
.temp {temp}
.option reltol=1e-4

* supplies
vvdd vdd 0 {vdd}

* inputs through x1 HV inverters, the weakest library drivers
xckp ck ckin vdd vdd sg13_hv_pmos w=0.76u l=0.45u
xckn ck ckin 0 0 sg13_hv_nmos w=0.76u l=0.45u
xdp d din vdd vdd sg13_hv_pmos w=0.76u l=0.45u
xdn d din 0 0 sg13_hv_nmos w=0.76u l=0.45u
xdut d ck q vdd 0 {cell}

* stimulus: write 0 at 2 ns, D rises at 8 ns, strike at 14 ns, write 1 at 24 ns
vckin ckin 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd} 24n {vdd} 24.1n 0 28n 0 28.1n {vdd})
vdin din 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
istrike vdd ck EXP(0 {peak_ma}m 14n 5p 14n 150p)

.tran 10p 34n 0 20p

* measurements
.control
run
meas tran ck_peak max v(ck) from=14n to=16n
meas tran before max v(q) from=12n to=13.9n
meas tran q_max max v(q) from=14n to=23.9n
meas tran q0_max max v(xdut.q0) from=14n to=23.9n
meas tran q1_max max v(xdut.q1) from=14n to=23.9n
meas tran q2_max max v(xdut.q2) from=14n to=23.9n
meas tran q_end find v(q) at=34n
meas tran q0_end find v(xdut.q0) at=34n
meas tran q1_end find v(xdut.q1) at=34n
meas tran q2_end find v(xdut.q2) at=34n
quit
.endc
.end
