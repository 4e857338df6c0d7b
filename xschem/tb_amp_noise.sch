v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_amp_noise: raw noise of main_amp in the difference amplifier, with R and RF ideal and noiseless} -400 -420 0 0 0.35 0.35 {}
C {main_amp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=xn}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=ref}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=ref}
C {lab_pin.sym} -80 40 0 0 {name=l6 lab=ibp}
C {lab_pin.sym} -80 60 0 0 {name=l7 lab=ibf}
C {lab_pin.sym} 0 -100 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l9 lab=0}
C {vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd\}}
C {lab_pin.sym} -300 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -300 -170 0 0 {name=l11 lab=0}
C {vsource.sym} -200 -200 0 0 {name=VREF value=\{vdd/2\}}
C {lab_pin.sym} -200 -230 0 0 {name=l12 lab=ref}
C {lab_pin.sym} -200 -170 0 0 {name=l13 lab=0}
C {isource.sym} -100 -200 0 0 {name=IIBF value=\{ibias*rsh_typ/rsh_rppd\}}
C {lab_pin.sym} -100 -230 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -100 -170 0 0 {name=l15 lab=ibf}
C {vsource.sym} -500 -60 0 0 {name=VIN value="dc 0 ac 1"}
C {lab_pin.sym} -500 -90 0 0 {name=l16 lab=inp}
C {lab_pin.sym} -500 -30 0 0 {name=l17 lab=ref}
C {res.sym} -400 -120 1 0 {name=R1 value="\{rin\} noisy=0" m=1}
C {lab_pin.sym} -430 -120 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -370 -120 0 1 {name=l19 lab=xp}
C {res.sym} -400 -20 1 0 {name=R2 value="\{rin\} noisy=0" m=1}
C {lab_pin.sym} -430 -20 0 0 {name=l20 lab=ref}
C {lab_pin.sym} -370 -20 0 1 {name=l21 lab=xn}
C {res.sym} 200 -120 1 0 {name=RF1 value="\{rf\} noisy=0" m=1}
C {lab_pin.sym} 170 -120 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 230 -120 0 1 {name=l23 lab=out}
C {res.sym} 200 -200 1 0 {name=RF2 value="\{rf\} noisy=0" m=1}
C {lab_pin.sym} 170 -200 0 0 {name=l24 lab=xp}
C {lab_pin.sym} 230 -200 0 1 {name=l25 lab=ref}
C {capa.sym} 400 80 0 0 {name=CL value=10p m=1}
C {lab_pin.sym} 400 50 0 0 {name=l26 lab=out}
C {lab_pin.sym} 400 110 0 0 {name=l27 lab=ref}
C {res.sym} 500 80 0 0 {name=RL value="100k noisy=0" m=1}
C {lab_pin.sym} 500 50 0 0 {name=l28 lab=out}
C {lab_pin.sym} 500 110 0 0 {name=l29 lab=ref}
T {OUT - REF = (RF/R) (INP - REF), so the amplifier's own noise referred to VIN, since no resistor adds noise} -400 140 0 0 0.2 0.2 {}
C {code_shown.sym} -400 200 0 0 {name=bench only_toplevel=false value="
.param rin=500 rf=50k ibias=5u

* 1 TOhm from every node to ground lets the extracted netlist find its operating point at -40 C
.option rshunt=1e12

* Bias sources follow the corner's rppd sheet against the kit's typical (cornerRES.lib res_typ), as
* the bias cell's currents will: IBP is PTAT, IBF flat
.param rsh_typ=260
Bibp vdd ibp I=ibias*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}

.control
* npn self-heating off, as in the loop bench: about 0.1 K at this bias
alterparam npn13g2 selft=0
reset
op
let idd = -i(vdd)*1e6
print idd
noise v(out) vin lin 1 1k 1k 1
let vn_raw = inoise_spectrum*1e9
print vn_raw
.endc
"}
