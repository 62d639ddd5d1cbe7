* TMR flip-flop {cell}: one 1000 fC strike on the idle CK net while D differs from Q, {phase}

* supplies
vvdd vdd 0 {vdd}

* inputs through x1 HV inverters, the weakest library drivers
xckp ck ckin vdd vdd sg13_hv_pmos w=0.76u l=0.45u
xckn ck ckin 0 0 sg13_hv_nmos w=0.76u l=0.45u
xdp d din vdd vdd sg13_hv_pmos w=0.76u l=0.45u
xdn d din 0 0 sg13_hv_nmos w=0.76u l=0.45u
xdut d ck q vdd 0 {cell}

* stimulus: {stimulus}
vckin ckin 0 {ckin}
vdin din 0 {din}
{strike}

* measures
{measures}
