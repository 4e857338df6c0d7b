* preamp with aux_amp, extracted: flat, MOS renumbered, nets named after the schematic's hierarchy
.subckt preamp INP INN OUT REF CLK VDD VSS IBP IBF
X0 OUT INP VSS VSS sg13_hv_nmos w=4u l=2u pre_layout=0
X1 xaux_da__2 xaux_gp xaux_t__a_312_88t2 xaux_t sg13_hv_pmos w=20u l=4.3u pre_layout=0
X2 xaux_db XAUX_GN xaux_t xaux_t sg13_hv_pmos w=20u l=4.3u pre_layout=0
X3 xaux_di xaux_in xaux_ti xaux_ti sg13_hv_pmos w=4u l=4u pre_layout=0
X4 xaux_ti IBA VDD VDD sg13_hv_pmos w=1u l=8u pre_layout=0
X5 xaux_fp M2 xaux_ip VSS sg13_hv_nmos w=60u l=0.45u pre_layout=0
X6 xaux_fp__2 xaux_rla1 VSS rppd l=10u w=0.5u postsim=1
Rw7 xaux_da__2 xaux_da 3.1
Rw8 xaux_ti__1 xaux_ti 2.4
Cw9 xaux_da 0 0.8e-15
.ends preamp
