v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {main_amp: two-stage Miller amplifier, npn13G2 input pair with hv NMOS cascodes. Sizes are names looked up in design/sizes.toml.} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -380 -480 0 0 {name=p1 lab=INP}
C {iopin.sym} -380 -460 0 0 {name=p2 lab=INN}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=OUT}
C {iopin.sym} -380 -420 0 0 {name=p4 lab=VYP}
C {iopin.sym} -380 -400 0 0 {name=p5 lab=VYN}
C {iopin.sym} -380 -380 0 0 {name=p6 lab=IBP}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=IBF}
C {iopin.sym} -380 -340 0 0 {name=p8 lab=VDD}
C {iopin.sym} -380 -320 0 0 {name=p9 lab=VSS}
T {bias mirrors} -400 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MBP l=bias_diode.l w=bias_diode.w ng=bias_diode.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l1 lab=IBP}
C {lab_pin.sym} -320 100 0 0 {name=l2 lab=IBP}
C {lab_pin.sym} -280 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=MBF l=bias_diode.l w=bias_diode.w ng=bias_diode.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l5 lab=IBF}
C {lab_pin.sym} -320 300 0 0 {name=l6 lab=IBF}
C {lab_pin.sym} -280 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MT l=tail.l w=tail.w ng=tail.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l9 lab=E}
C {lab_pin.sym} -120 100 0 0 {name=l10 lab=IBP}
C {lab_pin.sym} -80 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=MTY l=null_tail.l w=null_tail.w ng=null_tail.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l13 lab=EY}
C {lab_pin.sym} -120 300 0 0 {name=l14 lab=IBF}
C {lab_pin.sym} -80 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNB l=pbias_sink.l w=pbias_sink.w ng=pbias_sink.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=IBF}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M7 l=stage2_load.l w=stage2_load.w ng=stage2_load.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=IBF}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=VSS}
T {input pair, dummies and nulling pair} -400 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 -100 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=pair.nx}
C {lab_pin.sym} -80 -130 0 1 {name=l25 lab=C1}
C {lab_pin.sym} -120 -100 0 0 {name=l26 lab=INP}
C {lab_pin.sym} -80 -70 0 1 {name=l27 lab=E}
C {lab_pin.sym} -80 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=pair.nx}
C {lab_pin.sym} 120 -130 0 1 {name=l29 lab=C2}
C {lab_pin.sym} 80 -100 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 120 -70 0 1 {name=l31 lab=E}
C {lab_pin.sym} 120 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -100 -200 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=pair.nx}
C {lab_pin.sym} -80 -230 0 1 {name=l91 lab=C1}
C {lab_pin.sym} -120 -200 0 0 {name=l92 lab=INP}
C {lab_pin.sym} -80 -170 0 1 {name=l93 lab=E}
C {lab_pin.sym} -80 -200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=pair.nx}
C {lab_pin.sym} 120 -230 0 1 {name=l95 lab=C2}
C {lab_pin.sym} 80 -200 0 0 {name=l96 lab=INN}
C {lab_pin.sym} 120 -170 0 1 {name=l97 lab=E}
C {lab_pin.sym} 120 -200 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -300 -100 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=pair.nx}
C {lab_pin.sym} -280 -130 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -320 -100 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -280 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -280 -100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=pair.nx}
C {lab_pin.sym} 320 -130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 280 -100 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 320 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MN1 l=null_pair.l w=null_pair.w ng=null_pair.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l41 lab=C1}
C {lab_pin.sym} 480 -100 0 0 {name=l42 lab=VYP}
C {lab_pin.sym} 520 -70 0 1 {name=l43 lab=EY}
C {lab_pin.sym} 520 -100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MN2 l=null_pair.l w=null_pair.w ng=null_pair.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l45 lab=C2}
C {lab_pin.sym} 680 -100 0 0 {name=l46 lab=VYN}
C {lab_pin.sym} 720 -70 0 1 {name=l47 lab=EY}
C {lab_pin.sym} 720 -100 0 1 {name=l48 lab=VSS}
T {cascodes and their gate bias, VCG = E + two gate-source drops} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -320 0 0 {name=MC1 l=cascode.l w=cascode.w ng=cascode.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -350 0 1 {name=l49 lab=N1}
C {lab_pin.sym} -120 -320 0 0 {name=l50 lab=VCG}
C {lab_pin.sym} -80 -290 0 1 {name=l51 lab=C1}
C {lab_pin.sym} -80 -320 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -320 0 0 {name=MC2 l=cascode.l w=cascode.w ng=cascode.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -350 0 1 {name=l53 lab=D2}
C {lab_pin.sym} 80 -320 0 0 {name=l54 lab=VCG}
C {lab_pin.sym} 120 -290 0 1 {name=l55 lab=C2}
C {lab_pin.sym} 120 -320 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MD1 l=cascode_diode.l w=cascode_diode.w ng=cascode_diode.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l57 lab=VCG}
C {lab_pin.sym} 480 -300 0 0 {name=l58 lab=VCG}
C {lab_pin.sym} 520 -270 0 1 {name=l59 lab=VM}
C {lab_pin.sym} 520 -300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MD2 l=cascode_shift.l w=cascode_shift.w ng=cascode_shift.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l61 lab=VM}
C {lab_pin.sym} 680 -300 0 0 {name=l62 lab=VM}
C {lab_pin.sym} 720 -270 0 1 {name=l63 lab=E}
C {lab_pin.sym} 720 -300 0 1 {name=l64 lab=VSS}
T {PMOS mirror, second stage and bias sources} 400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -500 0 0 {name=MP1 l=mirror.l w=mirror.w ng=mirror.ng m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=l65 lab=N1}
C {lab_pin.sym} -120 -500 0 0 {name=l66 lab=D2}
C {lab_pin.sym} -80 -530 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -80 -500 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -500 0 0 {name=MP2 l=mirror.l w=mirror.w ng=mirror.ng m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l69 lab=D2}
C {lab_pin.sym} 80 -500 0 0 {name=l70 lab=D2}
C {lab_pin.sym} 120 -530 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 120 -500 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MPB l=pbias_diode.l w=pbias_diode.w ng=pbias_diode.ng m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l73 lab=PB}
C {lab_pin.sym} 280 -500 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 320 -530 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 320 -500 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=MPC l=cascode_source.l w=cascode_source.w ng=cascode_source.ng m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l77 lab=VCG}
C {lab_pin.sym} 480 -500 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 520 -530 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 520 -500 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=M6 l=stage2.l w=stage2.w ng=stage2.ng m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 680 -500 0 0 {name=l82 lab=N1}
C {lab_pin.sym} 720 -530 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 720 -500 0 1 {name=l84 lab=VDD}
T {Miller compensation, split in two MIMs to stay under the largest allowed plate} 400 120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RZ w=zero_res.w l=zero_res.l model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l85 lab=N1}
C {lab_pin.sym} 500 330 0 1 {name=l86 lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CS1 model=cap_cmim w=comp_cap.w l=comp_cap.l spiceprefix=X m=1}
C {lab_pin.sym} 700 270 0 1 {name=l87 lab=NZ}
C {lab_pin.sym} 700 330 0 1 {name=l88 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CS2 model=cap_cmim w=comp_cap.w l=comp_cap.l spiceprefix=X m=1}
C {lab_pin.sym} 900 270 0 1 {name=l89 lab=NZ}
C {lab_pin.sym} 900 330 0 1 {name=l90 lab=OUT}
