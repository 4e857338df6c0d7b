# Sizing tool

`risotron size` (run by `make` or `make sizes`) sizes main_amp, the feedback array and the negative-R cell from the specification
in signoff/preamp.limits.toml and the kit's models, checks every prediction it used against ngspice, and only
then writes design/sizes.toml and the budget reports design/main_amp_budget.md and design/preamp_budget.md. Both files are generated and
committed, and `make test` checks that the tool still writes them byte for byte. A specification that is
garbled, lacks a row or names another kit stops the tool before anything runs. A failed simulation, an
unparsed log, a size outside a fitted range or a prediction out of tolerance stops it too, and it then writes
nothing.

## Steps

1. Characterisation. One ngspice deck a device kind and corner sweeps an hv PMOS and an hv NMOS at eleven
   lengths through Vgs, with an operating point and a 1 kHz `.noise` at every step, and one deck biases
   npn13G2 devices at 4 to 18 uA, for their input noise and gm. This runs at tt and ss_hot_low, in two worker threads, one folder a
   run, and takes about 4 s.
2. Fits. For each MOS kind and corner the tool tabulates Vgs and gm/Id against the current per square at
   each length, and fits the flicker coefficient K = S_vg W L f and the white-noise gamma against the
   effective overdrive 2 Id/gm (below).
3. Sizing at the slow corner (next section).
4. Confirmation. The tool netlists xschem/tb_amp_noise.sch with the new sizes, runs an operating point and
   a per-device `.noise` at tt and ss_hot_low, at the design's bias and at half of it, and compares.
5. Feedback array. An operating point of an rppd unit at two lengths gives its resistance per um and its
   heads at every corner, and the unit length follows from the noise line (below).
6. Negative-R cell. The bare pair, a switch, a collector-source finger and the rppd of RE are characterised
   at every corner of signoff/preamp.toml, the cell is sized (doc/neg_r.md), and abs(RN) - 2 Ron is checked
   against an AC run of neg_r through its chopper at tt, ss_hot_low and ff_cold_high.
7. Closed preamplifier. The tool netlists the ac, noise, supply, loop and split testbenches with the new
   sizes, runs them at tt and ss_hot_low (the noise testbench once more without the cell, and through
   benches/noise_post.py as sign-off runs it) and compares each figure with its hand figure (below).

## Flicker and thermal noise of the hv MOS

The kit's gate-referred flicker noise does not follow 1/(W L) at a fixed coefficient. Its coefficient grows
with the overdrive, almost linearly for the hv PMOS (K is about 2.4e-22 V2 m2 at 0.2 V and 1.06e-21 at 0.86 V
at tt) and only slightly for the hv NMOS. At a fixed overdrive it is the same within about 3% for lengths
from 4 um to 30 um, so one fit in 2 Id/gm serves every length. A 2 um channel reads about 7% higher and is
left out of the fit. Weak inversion (2 Id/gm below 0.15 V) is left out as well, because there the
overdrive stops following the bias. A device whose operating point falls outside the fitted range is never
predicted: the tool skips it while searching and stops if the design needs it.

The white noise of a PSP device is not only the channel's thermal generator (idid). The correlated gate-noise
network (igig) reaches the drain at low frequency with about 0.46 of the channel's noise in amplitude, a fifth
more power, so the tool counts every generator but flicker. The gamma that results is about 1.0 for the hv
PMOS and 0.78 for the hv NMOS. Eq. 2 of the second reference is coded with its gamma of 2/3 left open, and the
tool passes the kit's.

## Relations

| Relation | Code | Use | Checked against |
|---|---|---|---|
| Lead paper Eq. 10, two-stage current | `relations.eq10_current`, `output_stage_current` | second-stage current | M6 current and gm in the operating point |
| Lead paper Eq. 16, uncompensated alternative | `relations.eq16_current` | reported, with lambda from the operating point | hand calculation only, as nothing is sized by it |
| Lead paper Eq. 17, MOS flicker referred to the input | `relations.flicker_referred` | mirror and nulling pair | per-device `.noise` |
| Lead paper Eq. 22, L1 of least flicker noise | `relations.eq22_flicker`, `eq22_optimum_l1` | auxiliary stage (later) | hand calculation; `.noise` comes with the auxiliary stage |
| Second reference Eq. 2, thermal noise of a current-mirror stage | `relations.eq2_thermal`, `load_thermal` | thermal part of the mirror and nulling pair | per-device `.noise` |
| npn shot and base-resistance noise | `relations.pair_device_noise` | pair current | per-device `.noise` |
| Lead paper Eq. 23, NEF | `relations.nef` | noise bench | the post script's nef |
| Lead paper section 3, abs(RN) = RS + 2/gm and alpha | `relations.negative_resistance`, `matching` | negative-R cell | AC run of neg_r through its chopper |
| Lead paper Eq. 8, ((alpha - 1)/alpha)^2 | `relations.attenuation`, `eq8_transfer` | main path with the cell | main_amp generators with and without the cell |
| Lead paper Eq. 9 with the cell's own noise | `relations.eq9_input_noise`, `cell_noise`, `collector_noise` | noise with the cell | the cell's generators, and the noise testbench |
| GBW from the gain row, CS, RZ | `relations.gbw_for_droop`, `compensation_capacitor`, `nulling_resistor` | compensation | loop bench (phase margin) |

The converted text of Eq. 22 prints the load term's ratio with its subscripts run together. We read it as
(K_F3 mu_n) / (K_F1 mu_p), which is what Eqs. 19 to 21 give. Eq. 10 charges 6 pi GBW Vov CL to the output,
which with gm = 2 I / Vov puts one branch's pole at 3 GBW only if that current feeds two output branches. We
read it so and size our single-ended output stage as one branch.

For the npn the tool takes the kit device's own input noise at the collector current and turns it into a
noise resistance beyond the collector shot noise, so that base and emitter resistance and the device's
flicker at 1 kHz are all held in one number. A device of a pair with two devices a side then adds
(2 q Ic + 4 kT rn gm^2) / gm_side^2.

## Sizing rules

The raw main path is budgeted at ss_hot_low, with the lines of the design plan's budget: 5.9 nV for the
four npn, 4.0 nV for the mirror and 2.0 nV for the nulling pair, which leaves room under the 8 nV noise row
for the devices that are not budgeted.

| Size | Rule |
|---|---|
| tail fingers | fewest that keep the pair on its line |
| mirror W, L | least gate area on the line, with Vsg at most 1.25 V at ss_hot_low, 4 fingers |
| nulling pair W, L | least gate area on the line, one finger |
| CS | GBW for a droop of 0.6 of the gain row's 0.5 dB margin at 20 kHz, with noise gain 101 and the kit npn's gm, at the corner of least gm1 over MIM capacitance |
| second stage | Eq. 10's output term with the pole at GBW, at the M6 width (60, 80 or 100 um) of least current |
| RZ | zero on the output pole where it is lowest (least gm6, lowest rppd sheet, least MIM of every corner), in rppd of 1 um width |

The Vsg limit keeps the mirror node D2 at least 0.1 V above the cascode's source C2 at 3.0 V, with 0.03 V
left over. The output pole is left at GBW rather than at three times it, as Eq. 10 assumes, because RZ puts
its zero there. At three times GBW the second stage would need about 100 uA. Placed on the pole at tt, the
zero lost its lead with best-case rppd at 85 C and the follower's margin fell to 54 degrees, so it is placed
at the pole's lowest and lies under it at every other corner. The rest of the gain row's margin is left to
what one pole misses (about 0.05 dB at ss_hot_low) and to the feedback array's ratio.

## Confirmation

Every figure of the comparison must agree within 10%: supply current, both collector currents, the gm of
one side of the pair, both mirror currents, the mirror's Vsg, the second stage's current and gm, the noise
of each of the eight budgeted devices and the total. The half-current alternative runs the same sizes from
half the bias current, so that every branch carries half its current, the mirror sits at a lower overdrive
and the pair's shot noise dominates. The design at its own bias must also meet the noise row in simulation
at the slow corner. design/main_amp_budget.md holds every compared figure.

In the last run every figure agreed within 3.3% but the nulling pair's noise at ss_hot_low, which the
tool reads 8.8% high. Its devices are 1 um wide, and the hv NMOS is characterised 4 um wide, so a narrow-width
effect is not in the fit. The pair's gm is taken from the kit's npn at its
collector current, 3% to 5% under Ic/VT. The budget leaves out the cascodes, tail, bias and second stage,
which hold well under 1% of the noise power.

## Feedback array

R is two rppd units in parallel and RF is fifty in series, so RF/R is 100 whatever the sheet and the heads
do, and the tool refuses a gain row whose centre asks for another ratio. Each unit is 1 um wide. Its length
is the longest on a 0.05 um grid that keeps R and RF of both sides, 8kT R (1 + R/RF) referred to the
input, within 4.7 nV at ss_hot_low, where the sheet is 10% high and the temperature 85 C. That gives
3.6 um, so R is 497 Ohm at tt and 547 Ohm at ss_hot_low (4.08 and 4.68 nV). The unit's resistance comes
from ngspice, not from the sheet value, because the heads (35 Ohm each at 1 um) and the temperature
coefficients of body and heads differ. Against the kit's sheet of 260 Ohm over w + 6 nm and two 35 Ohm heads
the run at tt agrees within 0.6% (tests/test_feedback.py).

## Closed preamplifier

The hand figures are simple on purpose, so that a factor of 2 or a swapped sense in a bench shows at once.

| Figure | Hand figure | Tolerance |
|---|---|---|
| vn_1k | R and RF as above, the raw main path times ((alpha - 1)/alpha)^2, and the cell's white noise, in power | 10% |
| vn_1k without the cell | R and RF and the raw main path, against the testbench run without xnr and xchn | 10% |
| Eq. 8 attenuation | ((alpha - 1)/alpha)^2 against the ratio of main_amp's generators with and without the cell | 10% |
| the cell's white noise | doc/neg_r.md, against the cell's and its switches' generators | 10% |
| idd | the sum of the branch currents of main_amp, the two bias sources and the cell | 10% |
| gain at 20 Hz and 20 kHz | RF/R behind one pole at the loop's crossover, gm1 / (2 pi CS) over the noise gain (1 + RF/R) (alpha - 1)/alpha | 3% |
| ugf_closed | the same crossover | 25% |
| pm_closed | 90 degrees less the lag of a second pole at GBW | 5 degrees |
| pm_closed | pm_split, a Tian probe on the split cells in the same deck | 1 degree |
| nef | Eq. 23 on the post script's noise over the band and the bench's current | 1% |

The noise testbench runs in both chopper states, and the tool compares the larger of the two. The cell
lowers the noise gain to about 45 at ss_hot_low, so the crossover rises from about 76 kHz to about 140 kHz.
The crossover reads 8% to 10% high, because CS holds the plates' wiring as well. design/preamp_budget.md
holds every compared figure.
