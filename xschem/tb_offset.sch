v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_offset (prototype for timing): one mismatch sample of the chopped preamp, 24 chopping periods from the operating point, vos over the last 10} -400 -420 0 0 0.35 0.35 {}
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
C {lab_pin.sym} -430 -60 0 0 {name=l30 lab=ref}
C {lab_pin.sym} -370 -60 0 1 {name=l31 lab=inp}
C {res.sym} -400 -40 1 0 {name=RSN value="\{rsrc+1m\} noisy=0" m=1}
C {lab_pin.sym} -430 -40 0 0 {name=l32 lab=ref}
C {lab_pin.sym} -370 -40 0 1 {name=l33 lab=inn}
C {vsource.sym} -700 -100 0 0 {name=VCLK value="pulse(0 \{vdd\} 0 2n 2n \{0.5/fclk-2n\} \{1/fclk\})"}
C {lab_pin.sym} -700 -130 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -700 -70 0 0 {name=l39 lab=0}
C {code_shown.sym} -400 200 0 0 {name=bench only_toplevel=false value="
.param rsrc=0

* 1 TOhm from every node to ground lets the extracted netlist find its operating point at -40 C.
* KLU takes the extracted preamp's operating point, gmin stepping included, about three times faster.
* Gmin is 100 times the default, because the off chopper switches' inner nodes left the matrix singular
* at some corners.
.option rshunt=1e12 klu gmin=1e-10
* Integration as in the supply and step testbenches. After extraction the trapezoidal rule stopped on a
* time step too small at 4.58 us at tt (main_amp's pair at XN, at m2's first edge).
.option method=gear trtol=1 reltol=1e-4

* Starting guesses for the operating point, which the cross-coupled cell makes hard to find
.nodeset v(out)=\{vdd/2\} v(xdut.xp)=\{vdd/2\} v(xdut.xn)=\{vdd/2\} v(xdut.xamp.e)=\{vdd/2-0.7\} v(xdut.xamp.c1)=\{vdd/2+0.1\} v(xdut.xamp.c2)=\{vdd/2+0.1\}
.nodeset v(xdut.xamp.n1)=\{vdd-0.75\} v(xdut.xamp.d2)=\{vdd-1.05\} v(xdut.xamp.vcg)=\{vdd/2+1.15\} v(xdut.xamp.nz)=\{vdd-0.75\}
.nodeset v(xdut.ra)=\{vdd/2\} v(xdut.rb)=\{vdd/2\} v(xdut.xnr.e1)=\{vdd/2-0.78\} v(xdut.xnr.e2)=\{vdd/2-0.78\} v(xdut.xnr.t)=\{vdd/2-0.8\} v(xdut.xnr.pg)=\{vdd-1.27\}
* clock_gen's flip-flop and latches in the state that CLK holds: m1 and m2 follow it
.nodeset v(xdut.xclk.ma)=\{vdd\} v(xdut.xclk.mb)=\{0\} v(xdut.xclk.mf)=\{vdd\} v(xdut.xclk.sa)=\{0\} v(xdut.xclk.sb)=\{vdd\} v(xdut.xclk.sf)=\{0\} v(xdut.xclk.d)=\{0\} v(xdut.xclk.x)=\{vdd\} v(xdut.xclk.xb)=\{0\}
.nodeset v(xdut.m1)=\{vdd\} v(xdut.m1b)=\{0\} v(xdut.m2)=\{vdd\} v(xdut.m2b)=\{0\} v(xdut.xclk.risea)=\{vdd\} v(xdut.xclk.riseb)=\{0\} v(xdut.xclk.topa)=\{vdd\} v(xdut.xclk.topb)=\{0\} v(xdut.xclk.s)=\{vdd\} v(xdut.xclk.r)=\{0\} v(xdut.vy)=\{vdd/2\}

* Bias sources follow the corner's rppd sheet against the kit's typical (cornerRES.lib res_typ), as
* the bias cell's currents will: IBP is PTAT, IBF flat
.param rsh_typ=260
Bibp vdd ibp I=5u*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}
.param fclk=240k

.control
* npn self-heating off, as in the loop bench
alterparam npn13g2 selft=0
reset

* The offset bench will preset the integrator from two static operating points and two trial presets;
* this prototype times the operating point and 24 chopping periods, the longest run that the drift check
* of the last two blocks of 10 periods would take.
tran 20n 200u
meas tran out1 avg v(out) from=33.333333u to=116.66667u
meas tran out2 avg v(out) from=116.66667u to=200u
meas tran vref avg v(ref) from=116.66667u to=200u
let vos_uv = (out2 - vref)/100*1e6
let drift_uv = (out2 - out1)/100*1e6
print vos_uv drift_uv
rusage cputime
.endc
"}
