* cfgreg8 strobe path and lock bit, {title}, deck written by gridtmrgen.benches.blockstrike

* supplies
vvdd vdd 0 {vdd}

* strobe and lock_in: {stimulus}
vstrobe strobe 0 {strobe}
vlock lock_in 0 {lock_in}

{circuit}

{strike}

* measures
{measures}
