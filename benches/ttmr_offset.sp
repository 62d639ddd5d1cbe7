* Sampling offsets of the temporal TMR cell {cell}, run {label}

* corner and cells
.include {header}
.include {netlist}

* options
* Gmin stepping is left out. Source stepping alone gave the same offsets to
* 0.1 ps on the tight cell at tt, and the run took 11 s instead of 15 s.
.option reltol=1e-4 gminsteps=0

* supply
vsupply vdd 0 {vdd}

{circuits}

* analyses
.control
tran 1p {stop_ps}p 0 {max_step_ps}p
{measures}
quit
.endc
.end
