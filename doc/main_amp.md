# main_amp

main_amp is the preamplifier's main amplifier, a two-stage Miller amplifier with an npn13G2 input pair. The
first stage is the pair with hv NMOS cascodes on both collectors and an hv PMOS mirror. The second stage is
an hv PMOS common source with an hv NMOS current-source load. A long-channel NMOS nulling pair in parallel
with the npn pair takes the auxiliary path's correction voltage (VYP, VYN). Every size is in
design/sizes.toml, which `risotron size` writes (doc/sizing.md), and the schematic (xschem/main_amp.sch)
names each device's sizes by group.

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
| tail MT (from IBP) | 16 | 40 uA |
| cascode gate stack MPC, MD1, MD2 (into the tail node) | 1 | 2.5 uA |
| npn pair, each side (two devices of Nx = 1) | | 18.75 uA |
| nulling tail MTY | 1 | 2.5 uA |
| PMOS bias branch MNB, MPB | 1 | 2.5 uA |
| second stage M7 | 12 | 30 uA |

The tail follows the PTAT bias, so each side's gm = Ic/VT stays near 0.7 mS over temperature. The cell
draws 75 uA at tt without the bench's two 5 uA bias currents, and 85 uA with them.

## Noise

The raw main path is what main_amp adds at 1 kHz, referred to the input, inside the difference amplifier
with ideal, noiseless R = 500 Ohm and RF = 50 kOhm (xschem/tb_amp_noise.sch). The long-channel mirror
(112 um by 18 um, four fingers) brings it from 27.5 nV to 7.5 nV at ss_hot_low. The first mirror of 20 um
by 2 um gave about 19 nV a device.

| Group | ss_hot_low | tt |
|---|---|---|
| npn pair, four devices | 5.94 nV | 5.26 nV |
| mirror MP1, MP2 | 4.11 nV | 3.59 nV |
| nulling pair MN1, MN2 (1 um by 12 um) | 1.96 nV | 2.02 nV |
| raw main path, schematic | 7.48 nV | 6.68 nV |
| raw main path, after RC extraction | 7.48 nV | 6.68 nV |

The groups come from `risotron size` (design/main_amp_budget.md, which also gives the tool's prediction of
each device), and the extracted line from `signoff sim signoff/preamp.toml amp_noise` at commit 47d3d2d
(5.77 nV at ff_cold_high). In the mirror 38% (ss_hot_low) to 42% (tt) of the noise power is white, because the device's
gm is large for its current and the kit's gamma is near 1.0.

## Cascode bias and Vce

The cascode gates sit at VCG = E + Vgs(MD1) + Vgs(MD2), where E is the pair's common emitter. MD1 carries
2.5 uA in one 2.5 um finger, as does each of the cascodes' eight fingers, so Vgs(MD1) equals the cascode's
Vgs, and the sources of both sit at about the same voltage, so the body effect is the same as well. The
collector-emitter voltage is then Vce = Vgs(MD2), the gate-source drop of a wide device near threshold with
its source at E. The hv NMOS threshold with about 0.85 V of source-body bias is near 0.8 V, so Vce is near
0.8 V and tracks the input common mode, which keeps the pair below the 1.5 V limit.

The long mirror needs more Vsg than the first one, and its node D2 sets the drain of the mirror-side
cascode MC2. The tool holds Vsg at or below 1.25 V at ss_hot_low, so that D2 stays above C2. The loop bench
prints the margin as d2_c2.

| Corner | Vce (Q1, Q2) | D2 - C2 | Mirror Vsg |
|---|---|---|---|
| tt, 3.3 V, 27 C | 0.81 V, 0.80 V | 0.42 V | 1.15 V |
| ss_hot_low, 3.0 V, 85 C | 0.81 V, 0.79 V | 0.13 V | 1.25 V |
| ff_cold_high, 3.6 V, -40 C | 0.81 V, 0.80 V | 0.74 V | |

Vce and D2 - C2 come from the loop bench after RC extraction (`signoff sim signoff/preamp.toml loop`,
commit 47d3d2d), the Vsg from design/main_amp_budget.md. Own rows vce_main_amp_q1 and vce_main_amp_q2
hold Vce between 0.4 V and 1.5 V at every corner.

## Compensation

The preamplifier's loop has a noise gain of 101, so its bandwidth is GBW / 101. The tool leaves three
quarters of the gain row's 0.5 dB margin to the droop at 20 kHz, which asks for GBW = 6.7 MHz at the corner
of least gm1 over MIM capacitance (ss_hot_low, where cap_cmim is 10% high). CS is then two 72.5 um by
72.5 um cap_cmim in parallel (15.8 pF, each under the 5625 um2 plate limit).

The second stage takes the output term of Eq. 10 of the lead paper with its pole gm6/CL left at GBW. M6 is
widened to 100 um so that its effective overdrive falls to 0.14 V, and the stage needs 30 uA. The zero of
RZ = 3.7 kOhm (rppd, 1 um by 14 um) sits on that pole.

The mirror adds a pole at D2 near 0.94 MHz and a zero at twice that. Above it only the direct side's current
reaches N1, so the follower crosses unity at about half of GBW (3.3 MHz at tt). The preamplifier's loop
crosses near 67 kHz, well under the mirror's pole, so its bandwidth still follows gm1/CS. risotron.miller
carries the doublet and predicts 3.79 MHz and 74.7 degrees at tt where the loop bench measures 3.29 MHz and
68.6 degrees (tests/test_loop_hand.py).

## Phase margin

The phase-margin row is judged on main_amp as a unity-gain follower, with the preamplifier's load (10 pF
and 100 kOhm to REF, and RF + R = 50.5 kOhm) and the loop broken at OUT by a Tian probe.

| Corner | Schematic | After RC extraction |
|---|---|---|
| tt | 68.6 deg at 3.29 MHz | 69.0 deg at 3.27 MHz |
| ss_hot_low | 68.2 deg at 3.02 MHz | 68.5 deg at 2.99 MHz |
| ff_cold_high | 69.8 deg at 3.60 MHz | 70.1 deg at 3.58 MHz |

The schematic column comes from the loop deck run by risotron.spice at each corner, the extracted column
from `signoff sim signoff/preamp.toml loop` and `signoff run signoff/preamp.toml`, at commit 47d3d2d. With
CS cut to a quarter (fault comp_cap_quarter) the extracted figures fall to 43.6 to 45.9 degrees, below the
55 degrees of the row.

## Layout

From the bottom, the cell holds the two Miller MIMs, then M7 with the other IBF devices on one gate line,
then the tail with MBP, MD2 and MD1, the npn row in its guard ring, and the cascode row. The mirror sits on
rows of its own on top, with MP2 and MP1 mirrored about the centre line. MPC, MPB, RZ and M6 lie to the
right of the npn and cascode rows. Each mirror device is drawn as stacked rows of parallel fingers, so that
every point of its P+ Activ lies within 20 um of an NWell tie (kit rule LU.a), and LVS merges them back into
one device. The cell is 153.3 um by 140.1 um (21,483 um2), and its wiring adds 810 fF after extraction.

| Port | Edge | Layer |
|---|---|---|
| INP, INN, IBP, OUT | left | Metal2 |
| VSS, VYN | left | Metal1 |
| IBF | right | Metal1 |
| VYP | right | Metal4 |
| VDD | top | Metal1 |

## Bench notes

The follower has a second DC solution with OUT at VDD, in which the saturated pair starves the mirror and
the nulling pair holds N1 low. The bench keeps its input out of that state with two clamp diodes, which are
off at the operating point.

ngspice's Newton iteration fails with the kit's npn self-heating network at 50 C and above in this loop,
and a transient operating point (optran) gave a wrong linearisation at ss_hot_low (a loop gain of 6 dB).
The loop and noise benches therefore turn self-heating off in every npn13G2 (`alterparam npn13g2 selft=0`,
then `reset`). At 10 uA and 0.8 V the kit's 11 kK/W would heat a device by about 0.1 K, so the figures do
not move. The extracted netlist also needs `.option rshunt=1e12` to find its operating point at -40 C.
