v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {preamp: main_amp closed by the rppd feedback array, OUT - REF = (RF/R) (INP - INN)} -400 -560 0 0 0.4 0.4 {}
T {CLK drives the negative-R cell's chopper directly and through an inverter until the clock generator is placed. VYP and VYN sit at REF, the static state of the offset loop.} -400 -520 0 0 0.25 0.25 {}
T {IBP (PTAT) and IBF take the bias currents from the bench until the bias cell is placed.} -400 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=INP}
C {iopin.sym} -380 -420 0 0 {name=p2 lab=INN}
C {iopin.sym} -380 -400 0 0 {name=p3 lab=OUT}
C {iopin.sym} -380 -380 0 0 {name=p4 lab=REF}
C {iopin.sym} -380 -360 0 0 {name=p5 lab=CLK}
C {iopin.sym} -380 -340 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -320 0 0 {name=p7 lab=VSS}
C {iopin.sym} -380 -300 0 0 {name=p8 lab=IBP}
C {iopin.sym} -380 -280 0 0 {name=p9 lab=IBF}
C {feedback.sym} -200 0 0 0 {name=xfb}
C {lab_pin.sym} -280 -60 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -280 -40 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -280 0 0 0 {name=l3 lab=REF}
C {lab_pin.sym} -120 -60 0 1 {name=l4 lab=XP}
C {lab_pin.sym} -120 -40 0 1 {name=l5 lab=XN}
C {lab_pin.sym} -120 0 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} -200 100 0 0 {name=l7 lab=VSS}
C {main_amp.sym} 200 0 0 0 {name=xamp}
C {lab_pin.sym} 120 -60 0 0 {name=l8 lab=XP}
C {lab_pin.sym} 120 -40 0 0 {name=l9 lab=XN}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 120 0 0 0 {name=l11 lab=REF}
C {lab_pin.sym} 120 20 0 0 {name=l12 lab=REF}
C {lab_pin.sym} 120 40 0 0 {name=l13 lab=IBP}
C {lab_pin.sym} 120 60 0 0 {name=l14 lab=IBF}
C {lab_pin.sym} 200 -100 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 200 100 0 0 {name=l16 lab=VSS}
C {neg_r.sym} -200 400 0 0 {name=xnr}
C {lab_pin.sym} -280 340 0 0 {name=l17 lab=RA}
C {lab_pin.sym} -280 360 0 0 {name=l18 lab=RB}
C {lab_pin.sym} -280 380 0 0 {name=l19 lab=IBP}
C {lab_pin.sym} -200 300 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -200 500 0 0 {name=l21 lab=VSS}
C {chopper.sym} 200 400 0 0 {name=xchn}
C {lab_pin.sym} 120 340 0 0 {name=l22 lab=RA}
C {lab_pin.sym} 120 360 0 0 {name=l23 lab=RB}
C {lab_pin.sym} 120 380 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 120 400 0 0 {name=l25 lab=CLKB}
C {lab_pin.sym} 280 340 0 1 {name=l26 lab=XP}
C {lab_pin.sym} 280 360 0 1 {name=l27 lab=XN}
C {lab_pin.sym} 200 500 0 0 {name=l28 lab=VSS}
T {clock inverter, until the clock generator gives m1 and its complement} 400 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 360 0 0 {name=MIP l=inverter_p.l w=inverter_p.w ng=inverter_p.ng m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 480 360 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 520 390 0 1 {name=l31 lab=CLKB}
C {lab_pin.sym} 520 360 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 460 0 0 {name=MIN l=inverter_n.l w=inverter_n.w ng=inverter_n.ng m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l33 lab=CLKB}
C {lab_pin.sym} 480 460 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 520 490 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 460 0 1 {name=l36 lab=VSS}
