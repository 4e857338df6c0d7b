* preamp as netlisted from the schematic, the negative-R cell in its own file
.subckt preamp INP INN OUT REF CLK VDD VSS IBP IBF
xfb INP INN XP XN OUT REF VSS feedback
xamp XP XN OUT REF REF IBP IBF VDD VSS main_amp
xnr XP XN VDD VSS neg_r
.ends

.subckt main_amp INP INN OUT VYP VYN IBP IBF VDD VSS
XQ1A C1 INP E VSS npn13G2 Nx=1
XMT E IBP VSS VSS sg13_hv_nmos w=32u l=4u ng=16 m=1
.ends

.subckt feedback INP INN XP XN OUT REF VSS
XRP1 INP XP VSS rppd w=1u l=3.6u m=1 b=0
.ends

.include neg_r.spice
