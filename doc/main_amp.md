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
| second stage M7 | 14 | 35 uA |

The tail follows the PTAT bias, so each side's gm stays near 0.7 mS over temperature. The cell draws
80 uA at tt without the bench's two 5 uA bias currents, and 90 uA with them.

## Noise

The raw main path is what main_amp adds at 1 kHz, referred to the input, inside the difference amplifier
with ideal, noiseless R = 500 Ohm and RF = 50 kOhm (xschem/tb_amp_noise.sch). The long-channel mirror
(124 um by 18 um, four fingers) brings it from 27.5 nV to 7.4 nV at ss_hot_low. The first mirror of 20 um
by 2 um gave about 19 nV a device.

| Group | ss_hot_low | tt |
|---|---|---|
| npn pair, four devices | 5.94 nV | 5.26 nV |
| mirror MP1, MP2 | 4.06 nV | 3.57 nV |
| nulling pair MN1, MN2 (1 um by 14 um) | 1.67 nV | 1.77 nV |
| raw main path, schematic | 7.39 nV | 6.59 nV |
| raw main path, after RC extraction | 7.39 nV | 6.60 nV |

The groups come from `risotron size` (design/main_amp_budget.md, which also gives the tool's prediction of
each device). The extracted line comes from `signoff sim signoff/preamp.toml amp_noise` at commit 81c2e4e,
which gives 5.69 to 7.19 nV at the other five corners. In the mirror about 40% of the noise power is white,
because the device's gm is large for its current and the kit's gamma is near 1.0.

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

| Corner | Vce (Q1, Q2) | D2 - C2 |
|---|---|---|
| tt, 3.3 V, 27 C | 0.81 V, 0.80 V | 0.45 V |
| ss_hot_low, 3.0 V, 85 C | 0.81 V, 0.79 V | 0.16 V |
| ff_cold_high, 3.6 V, -40 C | 0.81 V, 0.80 V | 0.76 V |
| ss_cold_low, 3.0 V, -40 C | 0.87 V, 0.86 V | 0.30 V |
| ff_hot_low, 3.0 V, 85 C | 0.70 V, 0.68 V | 0.37 V |
| ss_hot_low_bcs, 3.0 V, 85 C | 0.81 V, 0.80 V | 0.14 V |
| ff_cold_high_wcs, 3.6 V, -40 C | 0.81 V, 0.80 V | 0.77 V |

Vce and D2 - C2 come from the loop bench after RC extraction (`signoff sim signoff/preamp.toml loop`,
commit 81c2e4e). The mirror's Vsg is 1.13 V at tt and 1.21 V at ss_hot_low (design/main_amp_budget.md).
Own rows vce_main_amp_q1 and vce_main_amp_q2 hold Vce between 0.4 V and 1.5 V at every corner.

## Compensation

The preamplifier's loop has a noise gain of 101, so its bandwidth is GBW / 101. The tool leaves 0.6 of the
gain row's 0.5 dB margin to the one-pole droop at 20 kHz, which asks for GBW = 7.55 MHz with the kit
npn's gm at the corner of least gm1 over MIM capacitance (ss_hot_low, where cap_cmim is 10% high). CS is
then two 67 um by 67 um cap_cmim in parallel (13.5 pF). With ideal R and RF the gain at 20 kHz is at least
39.65 dB over the three corners and two crossings tried, 0.15 dB inside the row.

The second stage takes the output term of Eq. 10 of the lead paper with its pole gm6/CL left at GBW. M6 is
widened to 100 um so that its effective overdrive falls to 0.14 V, and the stage needs 35 uA. RZ
(rppd, 1 um by 18 um, 4.3 kOhm) puts its zero on that pole where the pole is lowest: least gm6 at
ss_hot_low, with the lowest rppd sheet and the least MIM capacitance of every corner. The zero then lies at
or under the output pole everywhere, and above 90 degrees of margin it lies under the crossover, which
leaves a doublet of about 50 ns. Placed at tt instead, the zero lost its lead with best-case rppd at 85 C
and the margin fell to 54 degrees there.

The mirror adds a pole at D2 near 0.9 MHz and a zero at twice that. Above it only the direct side's current
reaches N1, so the follower crosses unity below GBW (4.4 MHz at tt). The preamplifier's loop crosses near
75 kHz, well under the mirror's pole, so its bandwidth still follows gm1/CS. risotron.miller carries the
doublet and predicts 5.55 MHz and 93.8 degrees at tt where the loop bench measures 4.40 MHz and
87.9 degrees. That is 5.9 degrees, more than the 5 degrees a prediction may miss by, and the case stands as
a listed miss in tests/test_loop_hand.py.

## Phase margin

The phase-margin row is judged on main_amp as a unity-gain follower, with the preamplifier's load (10 pF
and 100 kOhm to REF, and RF + R = 50.5 kOhm) and the loop broken at OUT by a Tian probe. Sign-off runs it at
the three corners of the specification and at four crossings that signoff/preamp.toml adds.

| Corner | Schematic | After RC extraction |
|---|---|---|
| tt | 87.9 deg at 4.40 MHz | 87.8 deg at 4.38 MHz |
| ss_hot_low | 89.0 deg at 4.15 MHz | 89.0 deg at 4.12 MHz |
| ff_cold_high | 87.2 deg at 4.68 MHz | 87.2 deg at 4.66 MHz |
| ss_cold_low | 100.9 deg at 5.02 MHz | 100.6 deg at 5.00 MHz |
| ff_hot_low | 74.5 deg at 4.09 MHz | 74.6 deg at 4.07 MHz |
| ss_hot_low_bcs | 72.2 deg at 4.03 MHz | 72.3 deg at 4.00 MHz |
| ff_cold_high_wcs | 103.3 deg at 5.32 MHz | 102.9 deg at 5.30 MHz |

Both columns come from `signoff sim signoff/preamp.toml loop` (with `--schematic` for the first) and
`signoff run signoff/preamp.toml`, at commit 81c2e4e. With CS cut to a quarter (fault comp_cap_quarter) the
extracted margin falls to 43.6 degrees at ss_hot_low_bcs and below 55 degrees at ff_hot_low as well. At the
three corners of the specification it stays just above 55 degrees, so the crossings are what catch it.

## Layout

From the bottom, the cell holds the two Miller MIMs, then M7 with the other IBF devices on one gate line,
then the tail with MBP, MD2 and MD1, the npn row in its guard ring, and the cascode row. The mirror sits on
rows of its own on top, with MP2 and MP1 mirrored about the centre line. MPC, MPB, RZ and M6 lie to the
right of the npn and cascode rows. Each mirror device is drawn as stacked rows of parallel fingers, so that
every point of its P+ Activ lies within 20 um of an NWell tie (kit rule LU.a), and LVS merges them back into
one device. Any other device with fingers longer than 19 um is drawn with more and shorter fingers, which
keeps it within LU.a or LU.b (N+ Activ within 20 um of a substrate tie) of its one tie. With eight devices
a side the cell is 169.9 um by 137.6 um (23,400 um2), and its wiring adds 905 fF after extraction.

The npn row follows `[main_amp.pair] n`. It holds QD1, then Q1 and Q2 devices in the order ABBA repeated
n/2 times, then QD2, so that both sides have their centroid on the centre line. The collector tracks above
the row and the base tracks below it come in pairs, and each net has the inner track on one half of the row
and the outer track on the other. The two nets of a pair change places at the centre, one over Metal1 and
the other over Metal3. Every device therefore has one short riser and one long one. Both sides have as many
of each, the same track lengths and as many crossings and via cuts, and each side changes tracks once over
Metal1 and once over Metal3. Every emitter has its own Metal3 drop to a rail over the tail's drain, and the
rail carries E on to MD2. EY climbs from MTY to the nulling pair on Metal4, across that rail. A longer row
widens the cell to the right first, and the ports on the left edge keep their heights.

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
