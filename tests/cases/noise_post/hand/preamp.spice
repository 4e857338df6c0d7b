* preamp of the hand-worked noise case
.subckt preamp INP INN OUT REF CLK VDD VSS IBP IBF
XM1 OUT INP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xnr TAIL INN VSS nr
.ends

.subckt nr E1 E2 VSS
XM3 E1 E2
+ VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends
