* preamp with aux_amp as netlisted from the schematic, the choppers in their own cell
.subckt preamp INP INN OUT REF CLK VDD VSS IBP IBF
XM1 OUT INP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xaux XP XN REF IBA VY M1 M1B M2 M2B VDD VSS aux_amp
.ends

.subckt aux_amp INP INN REF IBA VY M1 M1B M2 M2B VDD VSS
xmod1 INP INN GP GN M1 M1B VSS chopper
XMT T IBA VDD VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XM1A DA GP T T sg13_hv_pmos w=20u l=4.3u ng=4 m=1
XM1B DB GN T T sg13_hv_pmos w=20u l=4.3u ng=4 m=1
XM3A DA DA VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
XM7A FP IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XRLA1 FP RLA1 VSS rppd w=0.5u l=10u m=1 b=0
XCF1 FP FN cap_cmim w=11.2u l=11.2u m=1
xmod2 FP FN IP IN M2 M2B VSS chopper
XMTI TI IBA VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1
XMIA DI IN TI TI sg13_hv_pmos w=4u l=4u ng=1 m=1
XMMA DI DI VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1
.ends

.subckt chopper A B P N CK CKB VSS
XM1 P CK A VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1
XM2 N CK B VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1
XM3 N CKB A VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1
XM4 P CKB B VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1
.ends
