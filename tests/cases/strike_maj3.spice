* hvmaj3_x1 devices of the extracted netlist, without parasitics, for the strike study's tests
.subckt hvmaj3_x1 A B C Y VDD VSS
X0 Y out VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X1 out C x VSS sg13_hv_nmos w=0.76u l=0.45u
X2 out C px VDD sg13_hv_pmos w=0.76u l=0.45u
X3 n1 A out VSS sg13_hv_nmos w=0.76u l=0.45u
X4 p1 A out VDD sg13_hv_pmos w=0.76u l=0.45u
X5 VSS B x VSS sg13_hv_nmos w=0.76u l=0.45u
X6 VDD B px VDD sg13_hv_pmos w=0.76u l=0.45u
X7 x A VSS VSS sg13_hv_nmos w=0.76u l=0.45u
X8 px A VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X9 VSS B n1 VSS sg13_hv_nmos w=0.76u l=0.45u
X10 VDD B p1 VDD sg13_hv_pmos w=0.76u l=0.45u
X11 Y out VSS VSS sg13_hv_nmos w=0.76u l=0.45u
.ends hvmaj3_x1
