* Strike width on a net of three hvdff_x1, driven by a library cell struck on one of its nets

* corner
.lib cornerMOShv.lib mos_{process}
.include {netlist}
.param vdd={vdd}
.temp {temp}
* 1 aF on every net, because floating nets in the delay-line stacks otherwise stop the run (time step too small)
.option reltol=1e-4 cshunt=1e-18

* supplies
vvdd vdd 0 {{vdd}}

* driver, its struck and watched nets brought out as ports
{driver}

{circuit}

* stimulus: one {charge_fc} fC double-exponential strike at {strike_ns} ns
.tran 1p {stop_ns}n 0 {max_step_ps}p

* measurements, then, where the peak is checked, a second run that holds the strike's peak current
.control
run
{measures}
{hold}
quit
.endc
.end
