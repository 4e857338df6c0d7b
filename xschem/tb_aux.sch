v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_aux: aux_amp with Mod1 and Mod2 held closed; the stage and spike filter from INP - INN to FP - FN, the integrator from IP - IN to VY} -400 -460 0 0 0.35 0.35 {}
T {VY is held at mid-supply through an inductor that is open at the AC frequencies, so the integrator has an operating point} -400 -420 0 0 0.25 0.25 {}
C {aux_amp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=iba}
C {lab_pin.sym} 80 -60 0 1 {name=l5 lab=vy}
C {lab_pin.sym} 80 -40 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 80 -20 0 1 {name=l7 lab=0}
C {lab_pin.sym} 80 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l9 lab=0}
C {lab_pin.sym} 0 -100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l11 lab=0}
C {code_shown.sym} -400 200 0 0 {name=bench only_toplevel=false value="
* 1 TOhm from every node to ground, as in the other testbenches
.option rshunt=1e12

VDD vdd 0 \{vdd\}
VREF ref 0 \{vdd/2\}
VIN inn ref 0
VD inp inn dc 0 ac 1
* flat bias into the PMOS bias line, as the bias cell will give it
* aux_amp's bias is PTAT and follows the corner's rppd sheet against the kit's typical (cornerRES.lib
* res_typ), as MBA gives it in the preamp and the bias cell will
.param rsh_typ=260
Biba iba 0 I=1u*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}
LVY vy vyh 1e9
VVY vyh 0 \{vdd/2\}

.control
op
ac dec 200 10 10meg
let stage = mag(v(xdut.fp) - v(xdut.fn))
let integrator = mag(v(vy)/(v(xdut.ip) - v(xdut.in)))
meas ac flat find stage at=10k
meas ac gain_120k find stage at=120k
let corner_level = flat/sqrt(2)
meas ac corner when stage=corner_level fall=1
meas ac unity when integrator=1 fall=1
let f3db_khz = corner/1e3
let fug_hz = unity
let gain_flat = flat
print gain_120k gain_flat f3db_khz fug_hz

* input-referred noise of the stage and filter at the chopping frequency
noise v(xdut.fp, xdut.fn) VD lin 1 120k 120k
let vn_120k = inoise_spectrum*1e9
print vn_120k
.endc
"}
