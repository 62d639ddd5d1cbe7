* Strike width on a net of three hvdff_x1, driven by HV inverters of three strengths

* corner
.lib cornerMOShv.lib mos_{process}
.include {netlist}
.param vdd={vdd}
.temp {temp}
.option reltol=1e-4

* supplies
vvdd vdd 0 {{vdd}}

{circuits}

* stimulus: one {charge_fc} fC double-exponential strike per circuit at {strike_ns} ns
.tran 1p {stop_ns}n 0 {max_step_ps}p

* measurements
.control
run
{measures}
quit
.endc
.end
