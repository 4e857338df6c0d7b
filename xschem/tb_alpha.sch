v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_alpha: the negative-R cell through its chopper across the feedback array, as main_amp's inputs see it. OUT is held at REF, where main_amp holds it.} -400 -460 0 0 0.35 0.35 {}
T {alpha = abs(RN) - 2 Ron over 2 ((R + rsrc) || RF), from the split of a test current between the cell (VSP) and the array} -400 -420 0 0 0.25 0.25 {}
C {neg_r.sym} 400 -100 0 0 {name=xnr}
C {lab_pin.sym} 320 -160 0 0 {name=l1 lab=ra}
C {lab_pin.sym} 320 -140 0 0 {name=l2 lab=rb}
C {lab_pin.sym} 320 -120 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 400 -200 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=0}
C {chopper.sym} 100 -100 0 1 {name=xch}
C {lab_pin.sym} 180 -160 0 1 {name=l6 lab=ra}
C {lab_pin.sym} 180 -140 0 1 {name=l7 lab=rb}
C {lab_pin.sym} 180 -120 0 1 {name=l8 lab=ck}
C {lab_pin.sym} 180 -100 0 1 {name=l9 lab=ckb}
C {lab_pin.sym} 20 -160 0 0 {name=l10 lab=pc}
C {lab_pin.sym} 20 -140 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 100 0 0 0 {name=l12 lab=0}
C {vsource.sym} -100 -160 1 0 {name=VSP value=0}
C {lab_pin.sym} -70 -160 0 1 {name=l13 lab=pc}
C {lab_pin.sym} -130 -160 0 0 {name=l14 lab=xp}
C {feedback.sym} -400 -100 0 0 {name=xfb}
C {lab_pin.sym} -480 -160 0 0 {name=l15 lab=inp}
C {lab_pin.sym} -480 -140 0 0 {name=l16 lab=inn}
C {lab_pin.sym} -480 -100 0 0 {name=l17 lab=ref}
C {lab_pin.sym} -320 -160 0 1 {name=l18 lab=xp}
C {lab_pin.sym} -320 -140 0 1 {name=l19 lab=xn}
C {lab_pin.sym} -320 -100 0 1 {name=l20 lab=ref}
C {lab_pin.sym} -400 0 0 0 {name=l21 lab=0}
C {res.sym} -600 -160 1 0 {name=RSP value=\{rsrc+1m\} m=1}
C {lab_pin.sym} -630 -160 0 0 {name=l22 lab=ref}
C {lab_pin.sym} -570 -160 0 1 {name=l23 lab=inp}
C {res.sym} -600 -120 1 0 {name=RSN value=\{rsrc+1m\} m=1}
C {lab_pin.sym} -630 -120 0 0 {name=l24 lab=ref}
C {lab_pin.sym} -570 -120 0 1 {name=l25 lab=inn}
C {vsource.sym} -300 -300 0 0 {name=VDD value=\{vdd\}}
C {lab_pin.sym} -300 -330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -300 -270 0 0 {name=l27 lab=0}
C {vsource.sym} -200 -300 0 0 {name=VREF value=\{vdd/2\}}
C {lab_pin.sym} -200 -330 0 0 {name=l28 lab=ref}
C {lab_pin.sym} -200 -270 0 0 {name=l29 lab=0}
C {vsource.sym} -100 -300 0 0 {name=VCK value=\{state*vdd\}}
C {lab_pin.sym} -100 -330 0 0 {name=l30 lab=ck}
C {lab_pin.sym} -100 -270 0 0 {name=l31 lab=0}
C {vsource.sym} 0 -300 0 0 {name=VCKB value=\{(1-state)*vdd\}}
C {lab_pin.sym} 0 -330 0 0 {name=l32 lab=ckb}
C {lab_pin.sym} 0 -270 0 0 {name=l33 lab=0}
C {isource.sym} -200 0 0 0 {name=IX value="dc 0 ac 1"}
C {lab_pin.sym} -200 -30 0 0 {name=l34 lab=xn}
C {lab_pin.sym} -200 30 0 0 {name=l35 lab=xp}
C {code_shown.sym} -400 200 0 0 {name=bench only_toplevel=false value="
.param rsrc=0 state=1

* 1 TOhm from every node to ground lets the extracted netlist find its operating point at -40 C.
* KLU takes the extracted preamp's operating point, gmin stepping included, about three times faster.
* Gmin is 100 times the default, because the off chopper switches' inner nodes left the matrix singular
* at some corners.
.option rshunt=1e12 klu gmin=1e-10

* Starting guesses for the operating point of the cross-coupled cell
.nodeset v(ra)=\{vdd/2\} v(rb)=\{vdd/2\} v(xnr.e1)=\{vdd/2-0.78\} v(xnr.e2)=\{vdd/2-0.78\} v(xnr.t)=\{vdd/2-0.8\} v(xnr.pg)=\{vdd-1.27\}

* PTAT tail bias into a diode like main_amp's, which drives the cell's gate line NB in the preamp
* Bias sources follow the corner's rppd sheet against the kit's typical (cornerRES.lib res_typ), as
* the bias cell's currents will: IBP is PTAT, IBF flat
.param rsh_typ=260
Bibp vdd nb I=5u*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}
XMB nb nb 0 0 sg13_hv_nmos w=4u l=4u ng=2

.control
* npn self-heating off, as in the other testbenches
alterparam npn13g2 selft=0
reset
* CK high first (state a), then CKB high (state b); every figure is printed once for each
let runs = 0
while runs < 2
  op
  let vce_q1 = v(ra) - v(xnr.e1)
  let vce_q2 = v(rb) - v(xnr.e2)
  let ck_v = v(ck)
  print ck_v vce_q1 vce_q2
  ac lin 1 1k 1k
  * IX drives 1 A into XP: VSP carries the cell's share, the array takes the rest
  let v_x = real(v(xp) - v(xn))
  let i_cell = -real(i(vsp))
  let rn_eff = -v_x/i_cell
  let r_array = v_x/(1 - i_cell)
  let alpha = rn_eff/r_array
  print rn_eff r_array alpha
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
