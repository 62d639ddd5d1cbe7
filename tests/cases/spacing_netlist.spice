* two-transistor cell and a neighbour, for the spacing bench's device count
.subckt other A VDD VSS
X0 A A VSS VSS sg13_hv_nmos w=0.76u l=0.45u
.ends
.subckt case A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.76u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=0.76u l=0.45u
Cw0 A Y 1e-16
.ends
