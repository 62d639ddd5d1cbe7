* Guard-gate filter hvggf_x1: pulses on A, run {label}

* corner and cells
.include {header}
.include {netlist}

* options
* Gmin stepping is left out. It failed on the cell's stacks of off devices after
* over 1000 iterations, and source stepping, which follows it, gave the same
* supply currents in a tenth of the iterations.
.option reltol=1e-4 gminsteps=0

* load supply
vsupply_load vload 0 {vdd}

{circuits}

* analyses
.control
{analyses}
tran 1p {stop_ps}p 0 {max_step_ps}p
{measures}
quit
.endc
.end
