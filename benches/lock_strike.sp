* Three hvdff_x1 on one strobe net, one strike on the strobe between writes

* supplies
vvdd vdd 0 {{vdd}}

* stimulus: write 1 at 1 ns, D falls to 0 at 3 ns, strike the idle-low strobe at {strike_ns} ns
vin in 0 PWL(0 {{vdd}} 1n {{vdd}} 1.02n 0 2n 0 2.02n {{vdd}})
vd d 0 PWL(0 {{vdd}} 3n {{vdd}} 3.02n 0)

{circuits}

* measures
{measures}
