# main_amp

main_amp is the preamplifier's main amplifier, a two-stage Miller amplifier with an npn13G2 input pair. The
first stage is the pair with hv NMOS cascodes on both collectors and an hv PMOS mirror. The second stage is
an hv PMOS common source with an hv NMOS current-source load. A long-channel NMOS nulling pair in parallel
with the npn pair takes the auxiliary path's correction voltage (VYP, VYN). Every size is in
design/sizes.toml, and the schematic (xschem/main_amp.sch) names each device's sizes by group.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | inputs, common mode at VDD/2; OUT follows INP |
| OUT | output | second-stage output |
| VYP, VYN | input | nulling-pair gates, tied to REF until the auxiliary path exists |
| IBP | input | 5 uA PTAT bias current into a diode-connected NMOS (tail) |
| IBF | input | 5 uA flat bias current into a diode-connected NMOS (all other stages) |
| VDD, VSS | supply | 3.0 V to 3.6 V; VSS is also the substrate |

## Currents

All NMOS mirrors are built from one unit finger of 2 um by 4 um, so every ratio is a finger count. With
5 uA into each bias diode (two fingers) a finger carries 2.5 uA.

| Branch | Fingers | Current at tt |
|---|---|---|
| tail MT (from IBP) | 17 | 42.5 uA |
| cascode gate stack MPC, MD1, MD2 (into the tail node) | 1 | 2.5 uA |
| npn pair, each side (two devices of Nx = 1) | | 20 uA |
| nulling tail MTY | 1 | 2.5 uA |
| PMOS bias branch MNB, MPB | 1 | 2.5 uA |
| second stage M7 | 12 | 30 uA |

The tail follows the PTAT bias, so each npn's gm = Ic/VT stays near 0.37 mS over temperature. Without the
bench's two 5 uA bias currents the cell draws about 80 uA.

## Cascode bias and Vce

The cascode gates sit at VCG = E + Vgs(MD1) + Vgs(MD2), where E is the pair's common emitter. MD1 carries
2.5 uA in one 2.5 um finger, as does each of the cascodes' eight fingers, so Vgs(MD1) equals the cascode's
Vgs, and the sources of both sit at about the same voltage, so the body effect is the same as well. The
collector-emitter voltage is then Vce = Vgs(MD2), the gate-source drop of a wide device near threshold with
its source at E. Hand estimate: the hv NMOS threshold with about 0.85 V of source-body bias is near 0.8 V,
so Vce is near 0.8 V and tracks the input common mode, which keeps the pair below the 1.5 V limit.

| Corner | Vce (Q1, Q2) | Tail current | Mirror node D2 |
|---|---|---|---|
| tt, 3.3 V, 27 C | 0.81 V, 0.80 V | 42.5 uA | 2.27 V |
| ss_hot_low, 3.0 V, 85 C | 0.81 V, 0.80 V | 50.5 uA | 1.89 V |
| ff_cold_high, 3.6 V, -40 C | 0.81 V, 0.80 V | 33.2 uA | 2.64 V |

The table comes from the loop bench's operating point on the schematic (commit e920534, deck
build/benches/loop.sp run by risotron.spice at each corner). The mirror node D2 leaves the cascode about
0.25 V of drain headroom at ss_hot_low, which is the tightest point of the first stage.

## Compensation

The unity-gain frequency is gm1/CS, with gm1 = 0.75 mS for one side of the pair. CS is two 71 um by 71 um
cap_cmim in parallel (15.1 pF at 1.5 fF/um2, each below the 5625 um2 plate limit), which puts the unity-gain
frequency near 7.9 MHz by hand. That is the closed-loop bandwidth that the preamplifier needs for a gain
flat within 0.5 dB to 20 kHz at a noise gain of 101 (about 6 MHz). The second stage's pole gm2/CL with
gm2 = 0.38 mS and CL = 10 pF lies near 6 MHz, so it is cancelled by the zero of the nulling resistor
RZ = 4.2 kOhm (rppd, 16 squares), which is larger than 1/gm2 = 2.7 kOhm and puts the zero at
1/(CS (RZ - 1/gm2)) in the left half-plane, near 7 MHz.

risotron.miller gives the hand estimate from gm1, gm2, CS, CL, the first stage's node capacitance and RZ. At
tt it predicts 7.9 MHz and 83 degrees where the loop bench measures 6.9 MHz and 83 degrees
(tests/test_loop_hand.py, commit e920534).

## Phase margin

The phase-margin row is judged on main_amp as a unity-gain follower, with the preamplifier's load (10 pF
and 100 kOhm to REF, and RF + R = 50.5 kOhm) and the loop broken at OUT by a Tian probe.

| Corner | Schematic | After RC extraction |
|---|---|---|
| tt | 83.2 deg at 6.9 MHz | 84.5 deg at 7.0 MHz |
| ss_hot_low | 84.4 deg at 6.3 MHz | 85.6 deg at 6.4 MHz |
| ff_cold_high | 82.5 deg at 7.8 MHz | 84.0 deg at 7.9 MHz |

The schematic column comes from `signoff sim signoff/preamp.toml loop --schematic` and the extracted column
from `signoff sim signoff/preamp.toml loop` and `signoff run signoff/preamp.toml`, all at commit 10c3e2d.
With CS cut to a quarter (fault comp_cap_quarter) the extracted figures fall to 42.6 to 44.9 degrees, below
the 55 degrees of the row.

## Bench notes

The follower has a second DC solution with OUT at VDD, in which the saturated pair starves the mirror and
the nulling pair holds N1 low. The bench keeps its input out of that state with two clamp diodes, which are
off at the operating point.

ngspice's Newton iteration fails with the kit's npn self-heating network at 50 C and above in this loop,
and a transient operating point (optran) gave a wrong linearisation at ss_hot_low (a loop gain of 6 dB).
The bench therefore turns self-heating off in every npn13G2 (`alterparam npn13g2 selft=0`, then `reset`).
At 10 uA and 0.8 V the kit's 11 kK/W would heat a device by about 0.1 K, so the figures do not move. The
extracted netlist also needs `.option rshunt=1e12` to find its operating point at -40 C.
