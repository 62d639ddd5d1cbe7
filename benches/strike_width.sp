* Strike width on a net of three hvdff_x1 pins and its wire, driven by a library cell struck on one of its nets

* supplies
vvdd vdd 0 {{vdd}}

* driver, its struck and watched nets brought out as ports
{driver}

{circuit}

{source}

* measures
{measures}
