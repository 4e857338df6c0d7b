v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_loop: main_amp as a unity-gain follower with the preamplifier's load, loop broken at OUT by a Tian probe (Vi, Ii)} -400 -420 0 0 0.35 0.35 {}
C {main_amp.sym} 0 0 0 0 {name=xdut spice_ignore=true}
T {xdut is netlisted from the code block, inside .if (rsrc < 0): xdut inp inn y ref ref ibp ibf vdd 0 main_amp} -400 -460 0 0 0.2 0.2 {}
C {vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd*fol\}}
C {lab_pin.sym} -300 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -300 -170 0 0 {name=l11 lab=0}
C {vsource.sym} -200 -200 0 0 {name=VREF value=\{vdd/2*fol\}}
C {lab_pin.sym} -200 -230 0 0 {name=l12 lab=ref}
C {lab_pin.sym} -200 -170 0 0 {name=l13 lab=0}
C {isource.sym} -100 -200 0 0 {name=IIBF value=\{5u*fol*rsh_typ/rsh_rppd\}}
C {lab_pin.sym} -100 -230 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -100 -170 0 0 {name=l15 lab=ibf}
C {vsource.sym} 200 0 1 0 {name=Vi value="dc 0 ac 0"}
C {lab_pin.sym} 170 0 0 0 {name=l16 lab=y}
C {lab_pin.sym} 230 0 0 1 {name=l17 lab=x}
C {isource.sym} 150 80 0 0 {name=Ii value="dc 0 ac 0"}
C {lab_pin.sym} 150 50 0 0 {name=l18 lab=0}
C {lab_pin.sym} 150 110 0 0 {name=l19 lab=x}
C {res.sym} 300 80 0 0 {name=Rin value=1k m=1}
C {lab_pin.sym} 300 50 0 0 {name=l20 lab=x}
C {lab_pin.sym} 300 110 0 0 {name=l21 lab=inn}
C {capa.sym} 400 80 0 0 {name=CL value=10p m=1}
C {lab_pin.sym} 400 50 0 0 {name=l22 lab=y}
C {lab_pin.sym} 400 110 0 0 {name=l23 lab=ref}
C {res.sym} 500 80 0 0 {name=RL value=100k m=1}
C {lab_pin.sym} 500 50 0 0 {name=l24 lab=y}
C {lab_pin.sym} 500 110 0 0 {name=l25 lab=ref}
C {res.sym} 600 80 0 0 {name=RFB value=50.5k m=1}
C {lab_pin.sym} 600 50 0 0 {name=l26 lab=y}
C {lab_pin.sym} 600 110 0 0 {name=l27 lab=ref}
C {res.sym} -200 -60 0 0 {name=RSRC value=\{max(rsrc,0)+1m\} m=1}
C {lab_pin.sym} -200 -90 0 0 {name=l28 lab=ref}
C {lab_pin.sym} -200 -30 0 0 {name=l29 lab=inp}
T {RSRC is the source resistance that drives the follower's input (rsrc per leg)} -400 -130 0 0 0.2 0.2 {}
T {RFB stands for RF + R of the feedback network (50 kOhm + 500 Ohm) as seen from OUT} 450 140 0 0 0.2 0.2 {}
T {Preamp cell: gain and feedback ratio from probes at XP, XN and OUT, with a test current (Io) into OUT} -400 1000 0 0 0.3 0.3 {}
T {The loop closes inside the cell, where no series probe can go. xschem/tb_split.sch checks the method with a Tian probe.} -400 1030 0 0 0.2 0.2 {}
C {preamp.sym} 0 1200 0 0 {name=xpre spice_ignore=true}
T {xpre is netlisted from the code block, inside .if (rsrc >= 0), so that only the preamp's runs hold it:} -400 1060 0 0 0.2 0.2 {}
T {xpre pp pn po ref3 clk3 vdd3 0 ibp3 ibf3 preamp. The symbol stays so that xschem writes the cells.} -400 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1300 0 0 {name=l78 lab=0}
C {res.sym} -300 1140 1 0 {name=RSPP value=\{max(rsrc,0)+1m\} m=1}
C {lab_pin.sym} -330 1140 0 0 {name=l79 lab=sp3}
C {lab_pin.sym} -270 1140 0 1 {name=l80 lab=pp}
C {res.sym} -300 1180 1 0 {name=RSNP value=\{max(rsrc,0)+1m\} m=1}
C {lab_pin.sym} -330 1180 0 0 {name=l81 lab=ref3}
C {lab_pin.sym} -270 1180 0 1 {name=l82 lab=pn}
C {vsource.sym} -500 1200 0 0 {name=Vs value="dc 0 ac 0"}
C {lab_pin.sym} -500 1170 0 0 {name=l83 lab=sp3}
C {lab_pin.sym} -500 1230 0 0 {name=l84 lab=ref3}
C {isource.sym} 150 1280 0 0 {name=Io value="dc 0 ac 0"}
C {lab_pin.sym} 150 1250 0 0 {name=l85 lab=0}
C {lab_pin.sym} 150 1310 0 0 {name=l86 lab=po}
C {capa.sym} 400 1280 0 0 {name=CLO value=10p m=1}
C {lab_pin.sym} 400 1250 0 0 {name=l87 lab=po}
C {lab_pin.sym} 400 1310 0 0 {name=l88 lab=ref3}
C {res.sym} 500 1280 0 0 {name=RLO value=100k m=1}
C {lab_pin.sym} 500 1250 0 0 {name=l89 lab=po}
C {lab_pin.sym} 500 1310 0 0 {name=l90 lab=ref3}
C {isource.sym} -100 1000 0 0 {name=IIBF3 value=\{5u*pre*rsh_typ/rsh_rppd\}}
C {lab_pin.sym} -100 970 0 0 {name=l91 lab=vdd3}
C {lab_pin.sym} -100 1030 0 0 {name=l92 lab=ibf3}
C {vsource.sym} -300 1000 0 0 {name=VDD3 value=\{vdd*pre\}}
C {lab_pin.sym} -300 970 0 0 {name=l93 lab=vdd3}
C {lab_pin.sym} -300 1030 0 0 {name=l94 lab=0}
C {vsource.sym} -200 1000 0 0 {name=VREF3 value=\{vdd/2*pre\}}
C {lab_pin.sym} -200 970 0 0 {name=l95 lab=ref3}
C {lab_pin.sym} -200 1030 0 0 {name=l96 lab=0}
C {code_shown.sym} -400 200 0 0 {name=bench only_toplevel=false value="
* Each run solves only what its rows read: without rsrc the follower (phase_margin, vce), with rsrc
* given the preamp (loop_margin). rsrc = -1 marks a run that sign-off gave no source resistance.
.param rsrc=-1 state=1
.param fol=\{rsrc < 0 ? 1 : 0\} pre=\{rsrc < 0 ? 0 : 1\}
.csparam preamp_run=\{rsrc < 0 ? 0 : 1\}

* The follower and the preamp cell share no node, and each is solved on its own: fol and pre
* power one and leave the other at zero volts. Solved together, the preamp's operating point
* needs gmin stepping, under which the follower finds none at ss_cold_low in the compensation
* fault's extraction; alone, each is found (review row 32). Each run holds only its own circuit:
* unpowered in the same matrix, the preamp cell kept the follower from its operating point at tt in
* the compensation fault's extraction (review row 74), and the follower, with its npn13G2 at zero
* bias, kept the preamp from its own at ff_cold_high in a clean clone's extraction (review row 77).
* Both instance lines, the follower's clamps and each circuit's nodesets stand in one .if below.
* 10 GOhm from every node to ground lets the extracted netlist find its operating point at -40 C, and
* the follower with main_amp's two dummy npn13G2 (every terminal on VSS) find its at tt: with 1 TOhm
* ngspice found none there on the schematic (NaN at the first iteration). 10 GOhm at N1 is some 600
* times the node's own resistance (MP1's gds 61 nS at tt).
* The preamp's runs set gmin to 100 times the default in .control, because the off chopper switches'
* inner nodes left the matrix singular at some corners. The follower's run keeps the default: with
* 1e-10 and the unpowered preamp cell in the matrix, ngspice found no operating point for it at tt on
* the schematic. An .option line inside .if is applied whatever the condition, so the choice is made
* in .control, after each reset.
* ngspice's default sparse solver, as in the ac testbench: with clock_gen in the cell, KLU found no
* operating point at ss_hot_low on the schematic, with CLK low at the default reltol and with CLK high
* at reltol 1e-4.
.option rshunt=1e10

* CLK is a behavioural source, which source stepping does not ramp. In state a the switches on CLK then
* stay closed while the supply ramps, and the cell does not latch on the way to the operating point.
BCLK3 clk3 0 V=\{state*vdd*pre\}

* Bias sources follow the corner's rppd sheet against the kit's typical (cornerRES.lib res_typ), as
* the bias cell's currents will: IBP is PTAT, IBF flat
.param rsh_typ=260
Bibp vdd ibp I=5u*fol*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}
Bibp3 vdd3 ibp3 I=5u*pre*(temper+273.15)/300.15*\{rsh_typ/rsh_rppd\}

* The follower has a second, latched DC solution with OUT at VDD, where the saturated
* pair starves the mirror. These clamps keep inn out of it and are off at the operating point. They
* stand only in the follower's runs: in a clean clone's extraction the preamp's runs at tt (rsrc 175)
* and ss_cold_low (rsrc 0) found no operating point with them in the matrix, source stepping stopping
* on a singular matrix at Vlo's branch (review row 77).
.model dclamp d is=1e-15
.if (rsrc < 0)
xdut inp inn y ref ref ibp ibf vdd 0 main_amp
Dhi inn hi dclamp
Vhi hi ref 0.3
Dlo lo inn dclamp
Vlo ref lo 0.3
.nodeset v(y)=\{fol*vdd/2\} v(x)=\{fol*vdd/2\} v(inn)=\{fol*vdd/2\} v(xdut.e)=\{fol*(vdd/2-0.7)\} v(xdut.c1)=\{fol*(vdd/2+0.1)\} v(xdut.c2)=\{fol*(vdd/2+0.1)\}
.nodeset v(xdut.n1)=\{fol*(vdd-0.75)\} v(xdut.d2)=\{fol*(vdd-1.05)\} v(xdut.vcg)=\{fol*(vdd/2+1.15)\} v(xdut.nz)=\{fol*(vdd-0.75)\}
.else
xpre pp pn po ref3 clk3 vdd3 0 ibp3 ibf3 preamp
.nodeset v(po)=\{pre*vdd/2\} v(xpre.xp)=\{pre*vdd/2\} v(xpre.xn)=\{pre*vdd/2\} v(xpre.xamp.e)=\{pre*(vdd/2-0.7)\} v(xpre.xamp.c1)=\{pre*(vdd/2+0.1)\} v(xpre.xamp.c2)=\{pre*(vdd/2+0.1)\}
.nodeset v(xpre.ra)=\{pre*vdd/2\} v(xpre.rb)=\{pre*vdd/2\} v(xpre.xnr.e1)=\{pre*(vdd/2-0.78)\} v(xpre.xnr.e2)=\{pre*(vdd/2-0.78)\} v(xpre.xnr.t)=\{pre*(vdd/2-0.8)\} v(xpre.xnr.pg)=\{pre*(vdd-1.27)\}
.nodeset v(xpre.xamp.n1)=\{pre*(vdd-0.75)\} v(xpre.xamp.d2)=\{pre*(vdd-1.05)\} v(xpre.xamp.vcg)=\{pre*(vdd/2+1.15)\} v(xpre.xamp.nz)=\{pre*(vdd-0.75)\}
* clock_gen's flip-flop and latches in the state that CLK holds: m1 and m2 follow it
.nodeset v(xpre.xclk.ma)=\{pre*vdd\} v(xpre.xclk.mb)=\{pre*0\} v(xpre.xclk.mf)=\{pre*vdd\} v(xpre.xclk.sa)=\{pre*((1-state)*vdd)\} v(xpre.xclk.sb)=\{pre*(state*vdd)\} v(xpre.xclk.sf)=\{pre*((1-state)*vdd)\} v(xpre.xclk.d)=\{pre*((1-state)*vdd)\} v(xpre.xclk.x)=\{pre*(state*vdd)\} v(xpre.xclk.xb)=\{pre*((1-state)*vdd)\}
.nodeset v(xpre.m1)=\{pre*(state*vdd)\} v(xpre.m1b)=\{pre*((1-state)*vdd)\} v(xpre.m2)=\{pre*(state*vdd)\} v(xpre.m2b)=\{pre*((1-state)*vdd)\} v(xpre.xclk.risea)=\{pre*(state*vdd)\} v(xpre.xclk.riseb)=\{pre*((1-state)*vdd)\} v(xpre.xclk.topa)=\{pre*(state*vdd)\} v(xpre.xclk.topb)=\{pre*((1-state)*vdd)\} v(xpre.xclk.s)=\{pre*(state*vdd)\} v(xpre.xclk.r)=\{pre*((1-state)*vdd)\} v(xpre.vy)=\{pre*vdd/2\}
.endif

.control
* Newton's method fails above 27 C with the kit's npn self-heating network in this loop,
* and a transient operating point gives a wrong linearisation. At 10 uA and 0.8 V a device
* heats by about 0.1 K, so the bench turns self-heating off in every npn13G2.
alterparam npn13g2 selft=0
reset
if preamp_run = 0
op
* follower, with the preamp cell unpowered: the series probe first, then the shunt probe
alter vi acmag=1
ac dec 20 100 100meg
alter vi acmag=0
alter ii acmag=1
ac dec 20 100 100meg
let tv = -ac1.v(y)/ac1.v(x)
let ti = ac2.i(vi)/(1 - ac2.i(vi))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let pm = 180 + phase_ugf
print pm
* cascode headroom on the mirror side, and the pair's collector-emitter voltages
let d2_c2 = op1.v(xdut.d2) - op1.v(xdut.c2)
let vce_q1 = op1.v(xdut.c1) - op1.v(xdut.e)
let vce_q2 = op1.v(xdut.c2) - op1.v(xdut.e)
print d2_c2 vce_q1 vce_q2

else
* preamp cell, with the follower unpowered: the amplifier's gain under its real loads from the
* input run, the feedback ratio from the test-current run, where only OUT drives the network.
* The negative-R cell's chopper is held in state a (CLK high), then in state b (CLK low). Each ac
* analysis finds its own operating point, so no op runs ahead of them; the sweep spans the crossover
* (about 100 to 300 kHz) by two decades either side on the follower's grid of points.
option gmin=1e-10
alter vs acmag=1
ac dec 20 1k 10meg
alter vs acmag=0
alter io acmag=1
ac dec 20 1k 10meg
let gain_open = ac1.v(po)/(ac1.v(xpre.xp) - ac1.v(xpre.xn))
let ratio = -(ac2.v(xpre.xp) - ac2.v(xpre.xn))/ac2.v(po)
let loop_closed = gain_open*ratio
let loop_closed_db = db(loop_closed)
let loop_closed_deg = 180/pi*cph(loop_closed)
meas ac ugf_closed when loop_closed_db=0
meas ac phase_closed find loop_closed_deg when loop_closed_db=0
let pm_closed = 180 + phase_closed
print pm_closed

alterparam state=0
reset
alterparam npn13g2 selft=0
reset
option gmin=1e-10
alter vs acmag=1
ac dec 20 1k 10meg
alter vs acmag=0
alter io acmag=1
ac dec 20 1k 10meg
let gain_open = ac3.v(po)/(ac3.v(xpre.xp) - ac3.v(xpre.xn))
let ratio = -(ac4.v(xpre.xp) - ac4.v(xpre.xn))/ac4.v(po)
let loop_closed = gain_open*ratio
let loop_closed_db = db(loop_closed)
let loop_closed_deg = 180/pi*cph(loop_closed)
meas ac ugf_closed when loop_closed_db=0
meas ac phase_closed find loop_closed_deg when loop_closed_db=0
let pm_closed = 180 + phase_closed
print pm_closed

end
.endc
"}
