v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_split: main_amp, the feedback array and the negative-R cell through its chopper (CK high) joined by the testbench, loop broken at OUT by a Tian probe (Vp, Ip)} -400 -420 0 0 0.35 0.35 {}
T {risotron size runs it on the schematic beside tb_loop, whose pm_closed must agree with pm_split.} -400 -390 0 0 0.2 0.2 {}
C {vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd\}}
C {lab_pin.sym} -300 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -300 -170 0 0 {name=l11 lab=0}
C {vsource.sym} -200 -200 0 0 {name=VREF value=\{vdd/2\}}
C {lab_pin.sym} -200 -230 0 0 {name=l12 lab=ref}
C {lab_pin.sym} -200 -170 0 0 {name=l13 lab=0}
C {main_amp.sym} 0 800 0 0 {name=xamp}
C {lab_pin.sym} -80 740 0 0 {name=l40 lab=xp}
C {lab_pin.sym} -80 760 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 80 800 0 1 {name=l42 lab=ya}
C {lab_pin.sym} -80 800 0 0 {name=l43 lab=ref}
C {lab_pin.sym} -80 820 0 0 {name=l44 lab=ref}
C {lab_pin.sym} -80 840 0 0 {name=l45 lab=ibp2}
C {lab_pin.sym} -80 860 0 0 {name=l46 lab=ibf2}
C {lab_pin.sym} 0 700 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 0 900 0 0 {name=l48 lab=0}
C {feedback.sym} -300 800 0 0 {name=xfb}
C {lab_pin.sym} -380 740 0 0 {name=l49 lab=sp}
C {lab_pin.sym} -380 760 0 0 {name=l50 lab=sn}
C {lab_pin.sym} -380 800 0 0 {name=l51 lab=ref}
C {lab_pin.sym} -220 740 0 1 {name=l52 lab=xp}
C {lab_pin.sym} -220 760 0 1 {name=l53 lab=xn}
C {lab_pin.sym} -220 800 0 1 {name=l54 lab=xa}
C {lab_pin.sym} -300 900 0 0 {name=l55 lab=0}
C {res.sym} -500 740 1 0 {name=RSP value=\{rsrc+1m\} m=1}
C {lab_pin.sym} -530 740 0 0 {name=l56 lab=ref}
C {lab_pin.sym} -470 740 0 1 {name=l57 lab=sp}
C {res.sym} -500 780 1 0 {name=RSN value=\{rsrc+1m\} m=1}
C {lab_pin.sym} -530 780 0 0 {name=l58 lab=ref}
C {lab_pin.sym} -470 780 0 1 {name=l59 lab=sn}
C {vsource.sym} 200 800 1 0 {name=Vp value="dc 0 ac 0"}
C {lab_pin.sym} 170 800 0 0 {name=l60 lab=ya}
C {lab_pin.sym} 230 800 0 1 {name=l61 lab=xa}
C {isource.sym} 150 880 0 0 {name=Ip value="dc 0 ac 0"}
C {lab_pin.sym} 150 850 0 0 {name=l62 lab=0}
C {lab_pin.sym} 150 910 0 0 {name=l63 lab=xa}
C {capa.sym} 400 880 0 0 {name=CLP value=10p m=1}
C {lab_pin.sym} 400 850 0 0 {name=l64 lab=xa}
C {lab_pin.sym} 400 910 0 0 {name=l65 lab=ref}
C {res.sym} 500 880 0 0 {name=RLP value=100k m=1}
C {lab_pin.sym} 500 850 0 0 {name=l66 lab=xa}
C {lab_pin.sym} 500 910 0 0 {name=l67 lab=ref}
C {isource.sym} -100 600 0 0 {name=IIBF2 value=\{5u*rsh_typ/rsh_rppd\}}
C {lab_pin.sym} -100 570 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} -100 630 0 0 {name=l69 lab=ibf2}
C {neg_r.sym} 0 1400 0 0 {name=xnr}
C {lab_pin.sym} -80 1340 0 0 {name=l300 lab=ra}
C {lab_pin.sym} -80 1360 0 0 {name=l301 lab=rb}
C {lab_pin.sym} -80 1380 0 0 {name=l302 lab=ibp2}
C {lab_pin.sym} 0 1300 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 0 1500 0 0 {name=l304 lab=0}
C {chopper.sym} 300 1400 0 0 {name=xch}
C {lab_pin.sym} 220 1340 0 0 {name=l305 lab=ra}
C {lab_pin.sym} 220 1360 0 0 {name=l306 lab=rb}
C {lab_pin.sym} 220 1380 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l308 lab=0}
C {lab_pin.sym} 380 1340 0 1 {name=l309 lab=xp}
C {lab_pin.sym} 380 1360 0 1 {name=l310 lab=xn}
C {lab_pin.sym} 300 1500 0 0 {name=l311 lab=0}
C {code_shown.sym} -400 1000 0 0 {name=bench only_toplevel=false value="
.param rsrc=0

* 1 TOhm from every node to ground lets the extracted netlist find its operating point at -40 C.
* KLU takes the extracted preamp's operating point, gmin stepping included, about three times faster.
* Gmin is 100 times the default, because the off chopper switches' inner nodes left the matrix singular
* at some corners.
.option rshunt=1e12 klu gmin=1e-10

* Bias sources follow the corner's rppd sheet against the kit's typical (cornerRES.lib res_typ), as
* the bias cell's currents will: IBP is PTAT, IBF flat
.param rsh_typ=260
Bibp2 vdd ibp2 I=5u*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}

.nodeset v(ya)=\{vdd/2\} v(xa)=\{vdd/2\} v(xn)=\{vdd/2\} v(xp)=\{vdd/2\} v(xamp.e)=\{vdd/2-0.7\} v(xamp.c1)=\{vdd/2+0.1\} v(xamp.c2)=\{vdd/2+0.1\}
.nodeset v(xamp.n1)=\{vdd-0.75\} v(xamp.d2)=\{vdd-1.05\} v(xamp.vcg)=\{vdd/2+1.15\} v(xamp.nz)=\{vdd-0.75\}

.control
* npn self-heating off, as in the loop bench
alterparam npn13g2 selft=0
reset
op
alter vp acmag=1
ac dec 40 10 1G
alter vp acmag=0
alter ip acmag=1
ac dec 40 10 1G
let tvp = -ac1.v(ya)/ac1.v(xa)
let tip = ac2.i(vp)/(1 - ac2.i(vp))
let loop_split = (tvp*tip - 1)/(tvp + tip + 2)
let loop_split_db = db(loop_split)
let loop_split_deg = 180/pi*cph(loop_split)
meas ac ugf_split when loop_split_db=0
meas ac phase_split find loop_split_deg when loop_split_db=0
let pm_split = 180 + phase_split
print pm_split
.endc
"}
