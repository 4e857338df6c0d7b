* npn pair on a split nmos tail, one half of it in xnr, with an rppd load and a pmos bias
.subckt amp IN REF OUT VDD VSS
XQ1 OUT IN E VSS npn13G2 Nx=1
XQ2 VDD REF E VSS npn13G2 Nx=1
XR1 VDD OUT VSS rppd w=1u l=90u m=1 b=0
XM1 E BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xnr E BIAS VSS nr
XMB BIAS BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XR2 PB BIAS VSS rppd w=1u l=200u m=1 b=0
XM2 PB PB VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
.ends
.subckt nr E BIAS VSS
XM1 E BIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
.ends
