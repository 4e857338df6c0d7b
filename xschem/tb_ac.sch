v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_ac: preamp gain from INP - INN to OUT - REF, source resistance rsrc per leg, CLK held high and then low} -400 -420 0 0 0.35 0.35 {}
C {preamp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=ref}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=clk}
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
C {isource.sym} -100 -200 0 0 {name=IIBF value=\{5u*rsh_typ/rsh_rppd\}}
C {lab_pin.sym} -100 -230 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -100 -170 0 0 {name=l15 lab=ibf}
C {capa.sym} 400 80 0 0 {name=CL value=10p m=1}
C {lab_pin.sym} 400 50 0 0 {name=l26 lab=out}
C {lab_pin.sym} 400 110 0 0 {name=l27 lab=ref}
C {res.sym} 500 80 0 0 {name=RL value="100k noisy=0" m=1}
C {lab_pin.sym} 500 50 0 0 {name=l28 lab=out}
C {lab_pin.sym} 500 110 0 0 {name=l29 lab=ref}
C {res.sym} -400 -60 1 0 {name=RSP value="\{rsrc+1m\} noisy=0" m=1}
C {lab_pin.sym} -430 -60 0 0 {name=l30 lab=sp}
C {lab_pin.sym} -370 -60 0 1 {name=l31 lab=inp}
C {res.sym} -400 -40 1 0 {name=RSN value="\{rsrc+1m\} noisy=0" m=1}
C {lab_pin.sym} -430 -40 0 0 {name=l32 lab=sn}
C {lab_pin.sym} -370 -40 0 1 {name=l33 lab=inn}
C {vsource.sym} -500 -100 0 0 {name=VINP value="dc 0 ac 0.5"}
C {lab_pin.sym} -500 -130 0 0 {name=l34 lab=sp}
C {lab_pin.sym} -500 -70 0 0 {name=l35 lab=ref}
C {vsource.sym} -600 -100 0 0 {name=VINN value="dc 0 ac 0.5 180"}
C {lab_pin.sym} -600 -130 0 0 {name=l36 lab=sn}
C {lab_pin.sym} -600 -70 0 0 {name=l37 lab=ref}
C {code_shown.sym} -400 200 0 0 {name=bench only_toplevel=false value="
.param rsrc=0 state=1

* 1 TOhm from every node to ground lets the extracted netlist find its operating point at -40 C.
* ngspice's default sparse solver: with KLU, no method found the operating point at ff_cold_high in the
* extraction of a clean clone of 0bc291f (CI run of 2026-12-24), where the default solver took 10 s.
* Gmin is 100 times the default, because the off chopper switches' inner nodes left the matrix singular
* at some corners.
.option rshunt=1e12 gmin=1e-10

* Starting guesses for the operating point, which the cross-coupled cell makes hard to find
.nodeset v(out)=\{vdd/2\} v(xdut.xp)=\{vdd/2\} v(xdut.xn)=\{vdd/2\} v(xdut.xamp.e)=\{vdd/2-0.7\} v(xdut.xamp.c1)=\{vdd/2+0.1\} v(xdut.xamp.c2)=\{vdd/2+0.1\}
.nodeset v(xdut.xamp.n1)=\{vdd-0.75\} v(xdut.xamp.d2)=\{vdd-1.05\} v(xdut.xamp.vcg)=\{vdd/2+1.15\} v(xdut.xamp.nz)=\{vdd-0.75\}
.nodeset v(xdut.ra)=\{vdd/2\} v(xdut.rb)=\{vdd/2\} v(xdut.xnr.e1)=\{vdd/2-0.78\} v(xdut.xnr.e2)=\{vdd/2-0.78\} v(xdut.xnr.t)=\{vdd/2-0.8\} v(xdut.xnr.pg)=\{vdd-1.27\}
* clock_gen's flip-flop and latches in the state that CLK holds: m1 and m2 follow it
.nodeset v(xdut.xclk.ma)=\{vdd\} v(xdut.xclk.mb)=\{0\} v(xdut.xclk.mf)=\{vdd\} v(xdut.xclk.sa)=\{(1-state)*vdd\} v(xdut.xclk.sb)=\{state*vdd\} v(xdut.xclk.sf)=\{(1-state)*vdd\} v(xdut.xclk.d)=\{(1-state)*vdd\} v(xdut.xclk.x)=\{state*vdd\} v(xdut.xclk.xb)=\{(1-state)*vdd\}
.nodeset v(xdut.m1)=\{state*vdd\} v(xdut.m1b)=\{(1-state)*vdd\} v(xdut.m2)=\{state*vdd\} v(xdut.m2b)=\{(1-state)*vdd\} v(xdut.xclk.risea)=\{state*vdd\} v(xdut.xclk.riseb)=\{(1-state)*vdd\} v(xdut.xclk.topa)=\{state*vdd\} v(xdut.xclk.topb)=\{(1-state)*vdd\} v(xdut.xclk.s)=\{state*vdd\} v(xdut.xclk.r)=\{(1-state)*vdd\} v(xdut.vy)=\{vdd/2\}

* CLK is a behavioural source, which source stepping does not ramp. In state a the switches on CLK then
* stay closed while the supply ramps, and the cell does not latch on the way to the operating point.
BCLK clk 0 V=\{state*vdd\}

* Bias sources follow the corner's rppd sheet against the kit's typical (cornerRES.lib res_typ), as
* the bias cell's currents will: IBP is PTAT, IBF flat
.param rsh_typ=260
Bibp vdd ibp I=5u*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}

.control
* npn self-heating off, as in the loop bench: about 0.1 K at this bias
alterparam npn13g2 selft=0
reset
* the negative-R cell's chopper held in each state in turn, CLK high (a) and low (b)
let runs = 0
while runs < 2
  ac dec 20 20 20k
  let gain = db((v(out) - v(ref))/(v(sp) - v(sn)))
  meas ac gain_min min gain from=20 to=20k
  meas ac gain_max max gain from=20 to=20k
  * the gain row holds both ends of the band's gain
  let gain_db = gain_min
  print gain_db
  let gain_db = gain_max
  print gain_db
  let runs = runs + 1
  if runs < 2
    alterparam state=0
    reset
    alterparam npn13g2 selft=0
    reset
  end
end
.endc
"}
