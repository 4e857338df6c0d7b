* preamp, extracted by Magic: flat, MOS renumbered, nets named after the schematic's hierarchy
.subckt preamp INP INN OUT REF CLK VDD VSS IBP IBF
X0 xnr_tail__a_540_6584t0 xnr_e1 VSS__label2xt112 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u
+ w=2u l=4u pre_layout=0
X1 OUT__label5xt10 xamp_n1 VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 xnr_e1 xnr_e2 VSS rppd l=3.6u w=1u postsim=1
XQ1A xamp_c1 xp xamp_e VSS npn13g2 nx=1
X3 xamp_e__emitter1xt1 IBP VSS VSS sg13_hv_nmos w = 2u l = 4u pre_layout=0
X5 VDD XNR_BIAS VSS VSS sg13_hv_nmos w=2u l=4u pre_layout=0
Rw4 xnr_tail__a_540_6584t0 xnr_tail 4.42697
Rw5 xamp_e__emitter1xt1 xamp_e 2.1 $ wiring
Cw6 xnr_tail 0 1.2e-15
Q7 xamp_c2 xn xamp_e VSS npn_plain
.ends preamp
