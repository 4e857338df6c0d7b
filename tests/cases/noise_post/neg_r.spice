* negative-R cell
.subckt neg_r E1 E2 VDD VSS
XM3 TAIL E2 VSS VSS sg13_hv_nmos w=4u l=2u
+ ng=2 m=1
XQ1 VDD E1 TAIL VSS npn13G2 Nx=1
XR1 E1 E2 VSS rppd w=1u l=3.6u m=1 b=0
.ends
