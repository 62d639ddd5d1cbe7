* cfgreg8 strobe path and lock bit, {title}, deck written by gridtmrgen.blockstrike

* corner
.lib cornerMOShv.lib mos_{process}
.include {cells}
.temp {temp}
* 1 aF on every net, because floating nets in the delay-line stacks otherwise stop the run (time step too small)
.option reltol=1e-4 cshunt=1e-18

* supplies
vvdd vdd 0 {vdd}

* write the lock with one strobe pulse, then turn lock_d to the other value
vstrobe strobe 0 PWL({strobe})
vlock lock_in 0 PWL({lock_in})

{circuit}

* one {charge_fc} fC double-exponential strike at {strike_ns} ns
{strike}

.tran 1p {stop_ns}n 0 {max_step_ps}p

.control
run
{measures}
quit
.endc
.end
