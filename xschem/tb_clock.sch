v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_clock: clock_gen from a 240 kHz CLK of duty cycle duty, loaded by the choppers it will drive (two on m1, one on m2)} -400 -460 0 0 0.35 0.35 {}
T {dt is m1 to m2 at VDD/2, averaged over both edges; tau_c is the spike filter's, from an AC run of aux_amp with its choppers held} -400 -420 0 0 0.25 0.25 {}
C {clock_gen.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=m1}
C {lab_pin.sym} 80 -40 0 1 {name=l3 lab=m1b}
C {lab_pin.sym} 80 -20 0 1 {name=l4 lab=m2}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=m2b}
C {lab_pin.sym} 0 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l7 lab=0}
C {chopper.sym} 400 0 0 0 {name=xload1}
C {lab_pin.sym} 320 -60 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 320 -40 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 320 -20 0 0 {name=l10 lab=m1}
C {lab_pin.sym} 320 0 0 0 {name=l11 lab=m1b}
C {lab_pin.sym} 480 -60 0 1 {name=l12 lab=ref}
C {lab_pin.sym} 480 -40 0 1 {name=l13 lab=ref}
C {lab_pin.sym} 400 100 0 0 {name=l14 lab=0}
C {chopper.sym} 400 300 0 0 {name=xload2}
C {lab_pin.sym} 320 240 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 320 260 0 0 {name=l16 lab=ref}
C {lab_pin.sym} 320 280 0 0 {name=l17 lab=m1}
C {lab_pin.sym} 320 300 0 0 {name=l18 lab=m1b}
C {lab_pin.sym} 480 240 0 1 {name=l19 lab=ref}
C {lab_pin.sym} 480 260 0 1 {name=l20 lab=ref}
C {lab_pin.sym} 400 400 0 0 {name=l21 lab=0}
C {chopper.sym} 400 600 0 0 {name=xload3}
C {lab_pin.sym} 320 540 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 320 560 0 0 {name=l23 lab=ref}
C {lab_pin.sym} 320 580 0 0 {name=l24 lab=m2}
C {lab_pin.sym} 320 600 0 0 {name=l25 lab=m2b}
C {lab_pin.sym} 480 540 0 1 {name=l26 lab=ref}
C {lab_pin.sym} 480 560 0 1 {name=l27 lab=ref}
C {lab_pin.sym} 400 700 0 0 {name=l28 lab=0}
C {aux_amp.sym} 0 400 0 0 {name=xaux}
C {lab_pin.sym} -80 340 0 0 {name=l29 lab=sp}
C {lab_pin.sym} -80 360 0 0 {name=l30 lab=sn}
C {lab_pin.sym} -80 380 0 0 {name=l31 lab=refa}
C {lab_pin.sym} -80 400 0 0 {name=l32 lab=iba}
C {lab_pin.sym} 80 340 0 1 {name=l33 lab=vy}
C {lab_pin.sym} 80 360 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 80 380 0 1 {name=l35 lab=0}
C {lab_pin.sym} 80 400 0 1 {name=l36 lab=vdda}
C {lab_pin.sym} 80 420 0 1 {name=l37 lab=0}
C {lab_pin.sym} 0 300 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 0 500 0 0 {name=l39 lab=0}
C {code_shown.sym} -400 600 0 0 {name=bench only_toplevel=false value="
.param duty=0.5

* 1 TOhm from every node to ground, as in the other testbenches. The flip-flop's nodes stalled the
* time step at ff_cold_high with the default tolerance, and a reltol of 1e-4 goes through. After extraction
* the trapezoidal rule stalled between two units of a delay chain at tt, and Gear integration there at
* ff_cold_high; Gear with the truncation error held tighter (trtol 1) goes through.
.option rshunt=1e12 reltol=1e-4 method=gear trtol=1

VDD vdd 0 \{vdd\}
VDDA vdda 0 \{vdd\}
VREF ref 0 \{vdd/2\}
VHALF half 0 \{vdd/2\}
VCLK clk 0 pulse(0 \{vdd\} 0 2n 2n \{duty/240k-2n\} \{1/240k\})

* aux_amp on a supply of its own with Mod1 and Mod2 held closed, a differential input for its filter,
* and the integrator held at mid-supply through an inductor that is open at the AC frequencies
VREFA refa 0 \{vdd/2\}
VSP sp refa dc 0 ac 0.5
VSN sn refa dc 0 ac -0.5
* aux_amp's bias is PTAT and follows the corner's rppd sheet against the kit's typical (cornerRES.lib
* res_typ), as MBA gives it in the preamp and the bias cell will
.param rsh_typ=260
* The transient switches the bias off with aux_on, which the B source reads as a voltage
VAUXON aux_on 0 1
Biba iba 0 I=v(aux_on)*1u*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}
LVY vy vyh 1e9
VVY vyh 0 \{vdd/2\}

.control
* tau_c from the filter's -3 dB frequency, FP - FN over SP - SN
op
ac dec 200 10k 10meg
let filtered = mag(v(xaux.fp) - v(xaux.fn))
meas ac flat find filtered at=10k
let corner_level = flat/sqrt(2)
meas ac f3db when filtered=corner_level fall=1

* aux_amp is switched off for the transient, where its held nodes only slowed the time step
alter VDDA dc=0
alter VREFA dc=0
alter VVY dc=0
alter VAUXON dc=0

* a little over three m1 periods, the first left for start-up; the adaptive step keeps the edges
* within a nanosecond, and a 2 ns step limit took three times as long after extraction for the same figures
tran 5n 27.7u
let period = 1/120k
let tau_c = 1/(2*pi*ac1.f3db)
meas tran m1_up when v(m1)=v(half) rise=1 td=8.4u
meas tran m1_down when v(m1)=v(half) fall=1 td=8.4u
meas tran m1_next when v(m1)=v(half) rise=2 td=8.4u
meas tran m2_up when v(m2)=v(half) rise=1 td=8.4u
meas tran m2_down when v(m2)=v(half) fall=1 td=8.4u
meas tran m2_next when v(m2)=v(half) rise=2 td=8.4u
meas tran iavg avg i(vdd) from=8.3333u to=25u
* the A cell's own RC: from its driver's input edge to the rising node at half the supply
meas tran start_a when v(xdut.xb)=v(half) fall=1 td=8.4u
meas tran half_a when v(xdut.risea)=v(half) rise=1 td=$&start_a

* m2 lags m1 by dt at both edges; m1 is high from m1_up to m1_down unless it fell first
let rising = m2_up - m1_up
let falling = m2_down - m1_down
if rising < 0
  let rising = m2_next - m1_up
end
if falling < 0
  let falling = falling + period
end
if rising > period/2
  let rising = rising - period
end
if falling > period/2
  let falling = falling - period
end
let dt_ns = (rising + falling)/2*1e9
let dt_tau = (rising + falling)/2/tau_c
let high_m1 = m1_down - m1_up
if high_m1 < 0
  let high_m1 = high_m1 + period
end
let high_m2 = m2_down - m2_up
if high_m2 < 0
  let high_m2 = high_m2 + period
end
let duty_m1 = (high_m1/(m1_next - m1_up) - 0.5)*100
let duty_m2 = (high_m2/(m2_next - m2_up) - 0.5)*100
let tau_ns = tau_c*1e9
let edge_skew_ns = (rising - falling)*1e9
let idd = -iavg*1e6
let rc_ns = (half_a - start_a)*1e9
print dt_ns dt_tau tau_ns edge_skew_ns duty_m1 duty_m2 idd rc_ns
.endc
"}
