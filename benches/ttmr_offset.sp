* Sampling offsets of the temporal TMR cell {cell}, run {label}

* supply
vsupply vdd 0 {vdd}

{circuits}

* measures
{measures}
