v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_step: the offset loop's decay, from two chopped transients whose integrator starts at VY = REF + s and at REF - s} -400 -460 0 0 0.35 0.35 {}
T {s puts 1 mV at the input through the nulling pair, s = 1 mV / null_gain. D = A+ - A- of VY's averages over whole chopping periods decays as 2 s exp(-t/tau) wherever the null lies.} -400 -420 0 0 0.25 0.25 {}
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
C {vsource.sym} -100 -200 0 0 {name=VSTEP value=\{vy_step\}}
C {lab_pin.sym} -100 -230 0 0 {name=l14 lab=vstep}
C {lab_pin.sym} -100 -170 0 0 {name=l15 lab=0}
C {capa.sym} 400 80 0 0 {name=CL value=10p m=1}
C {lab_pin.sym} 400 50 0 0 {name=l16 lab=out}
C {lab_pin.sym} 400 110 0 0 {name=l17 lab=ref}
C {res.sym} 500 80 0 0 {name=RL value="100k noisy=0" m=1}
C {lab_pin.sym} 500 50 0 0 {name=l18 lab=out}
C {lab_pin.sym} 500 110 0 0 {name=l19 lab=ref}
C {res.sym} -400 -60 1 0 {name=RSP value="\{rsrc+1m\} noisy=0" m=1}
C {lab_pin.sym} -430 -60 0 0 {name=l20 lab=ref}
C {lab_pin.sym} -370 -60 0 1 {name=l21 lab=inp}
C {res.sym} -400 -40 1 0 {name=RSN value="\{rsrc+1m\} noisy=0" m=1}
C {lab_pin.sym} -430 -40 0 0 {name=l22 lab=ref}
C {lab_pin.sym} -370 -40 0 1 {name=l23 lab=inn}
C {vsource.sym} -700 -100 0 0 {name=VCLK value="pulse(0 \{vdd\} 0 2n 2n \{0.5/fclk-2n\} \{1/fclk\})"}
C {lab_pin.sym} -700 -130 0 0 {name=l24 lab=clk}
C {lab_pin.sym} -700 -70 0 0 {name=l25 lab=0}
C {code_shown.sym} -400 200 0 0 {name=bench only_toplevel=false value="
.param rsrc=0

* 1 TOhm from every node to ground and KLU, as in the supply testbench. With the offset loop closed, Gear
* stalled on a time step of 2.5e-20 s at CLK edges, with the supply testbench's options at tt and with a
* reltol of 1e-4 alone at ff_cold_high. A reltol of 1e-4 with the truncation error held tighter (trtol 1)
* goes through, and it also settles the figure. Mod2's kicks into the integrator must be resolved, and
* at the default trtol tau came out 22% long at ss_hot_low, while a reltol of 1e-5 or a 5 ns step moved it
* by 0.1% or less.
.option rshunt=1e12 klu gmin=1e-10 reltol=1e-4 trtol=1
.option method=gear

* Starting guesses for the operating point, which the cross-coupled cell makes hard to find
.nodeset v(out)=\{vdd/2\} v(xdut.xp)=\{vdd/2\} v(xdut.xn)=\{vdd/2\} v(xdut.xamp.e)=\{vdd/2-0.7\} v(xdut.xamp.c1)=\{vdd/2+0.1\} v(xdut.xamp.c2)=\{vdd/2+0.1\}
.nodeset v(xdut.xamp.n1)=\{vdd-0.75\} v(xdut.xamp.d2)=\{vdd-1.05\} v(xdut.xamp.vcg)=\{vdd/2+1.15\} v(xdut.xamp.nz)=\{vdd-0.75\}
.nodeset v(xdut.ra)=\{vdd/2\} v(xdut.rb)=\{vdd/2\} v(xdut.xnr.e1)=\{vdd/2-0.78\} v(xdut.xnr.e2)=\{vdd/2-0.78\} v(xdut.xnr.t)=\{vdd/2-0.8\} v(xdut.xnr.pg)=\{vdd-1.27\}

* bias sources follow the corner's rppd sheet against the kit's typical (cornerRES.lib res_typ), as the bias cell's will
.param rsh_typ=260
Bibp vdd ibp I=5u*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}
Bibf vdd ibf I=5u*\{rsh_typ/rsh_rppd\}
.param fclk=240k

* The netlister puts in the nulling gain from design/sizes.toml, [loop.aux_tau] null_gain, which
* benches/step_post.py reads the prediction beside. VSTEP carries s to the control section.
.param null_gain=loop.aux_tau.null_gain
.param vy_step=\{1m/null_gain\}
.param vy_sign=1
.ic v(xdut.vy)=\{vdd/2+vy_sign*vy_step\}

.control
* npn self-heating off, as in the loop bench
alterparam npn13g2 selft=0
reset

* The averages span chopping periods 2 and 17, whole periods of 8.333 us. The first two are left out
* while clock_gen starts. tau drifts up by about 0.15% a period as D falls, so a short window reads low:
* 15 periods come within 0.91% of a 27-period window at the three corners, and 14 only just within 1%.
tran 20n 150u
set plus = $curplot
meas tran vy_start_plus find v(xdut.vy) at=0
meas tran a_plus1 avg v(xdut.vy) from=16.666667u to=25u
meas tran a_plus2 avg v(xdut.vy) from=141.66667u to=150u

alterparam vy_sign=-1
reset
tran 20n 150u
meas tran vy_start_minus find v(xdut.vy) at=0
meas tran a_minus1 avg v(xdut.vy) from=16.666667u to=25u
meas tran a_minus2 avg v(xdut.vy) from=141.66667u to=150u

* each run must have started from its own VY
let step = v(vstep)[0]
let v0 = v(ref)[0]
let start_plus_mv = (\{$plus\}.vy_start_plus - v0 - step)*1e3
let start_minus_mv = (vy_start_minus - v0 + step)*1e3
let d1_mv = (\{$plus\}.a_plus1 - a_minus1)*1e3
let d2_mv = (\{$plus\}.a_plus2 - a_minus2)*1e3
print step start_plus_mv start_minus_mv d1_mv d2_mv

* An inverted loop makes D grow and tau negative, which is printed for the row to refuse.
if (abs(start_plus_mv) < 1) & (abs(start_minus_mv) < 1) & (d1_mv > 0) & (d2_mv > 0) & (d1_mv <> d2_mv)
  let aux_tau = 15/120k/ln(d1_mv/d2_mv)*1e3
  print aux_tau
else
  echo step: no aux_tau, a run did not start from its own VY or D is not positive at both periods
end
.endc
"}
