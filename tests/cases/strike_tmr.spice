* A TMR cell's nets as its extracted netlist names them, for the strike study's tests: copy nets, copy outputs, voter and Q
.subckt hvtmrdff_x1 D CK Q VDD VSS
X0 xcopy0_dg D VSS VSS sg13_hv_nmos w=0.76u l=0.45u
X1 q0 xcopy0_ckg xcopy0_dg VSS sg13_hv_nmos w=0.76u l=0.45u
X2 xcopy1_dg CK q1 VSS sg13_hv_nmos w=0.76u l=0.45u
X3 q2 xcopy2_dg VSS VSS sg13_hv_nmos w=0.76u l=0.45u
X4 xvote_out q0 xvote_x VSS sg13_hv_nmos w=0.76u l=0.45u
X5 xvote_out q1 xvote_px VDD sg13_hv_pmos w=0.76u l=0.45u
X6 xvote_n1 q2 xvote_out VSS sg13_hv_nmos w=0.76u l=0.45u
X7 xvote_p1 q2 xvote_out VDD sg13_hv_pmos w=0.76u l=0.45u
X8 Q xvote_out VSS VSS sg13_hv_nmos w=0.76u l=0.45u
Cw0 xcopy0_ckg CK 1f
.ends hvtmrdff_x1
