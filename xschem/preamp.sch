v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {preamp: main_amp closed by the rppd feedback array, OUT - REF = (RF/R) (INP - INN)} -400 -560 0 0 0.4 0.4 {}
T {CLK drives nothing until the choppers are placed. VYP and VYN sit at REF, the static state of the offset loop.} -400 -520 0 0 0.25 0.25 {}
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
