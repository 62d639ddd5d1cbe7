* Guard-gate filter hvggf_x1: pulses on A, run {label}

* load supply
vsupply_load vload 0 {vdd}

{circuits}

* leakage
{leakage}

* measures
{measures}
