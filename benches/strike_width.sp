* Strike on one net of a library cell whose output drives a load capacitor

* supplies
vvdd vdd 0 {vdd}

* the cell's subcircuit with the struck net brought out as a port
{cell}

{circuit}

{source}

* measures
{measures}
