# preamp

preamp is the top cell. main_amp is closed by the rppd feedback array as an inverting difference
amplifier, so OUT - REF = (RF/R) (INP - INN) with RF/R = 100. The negative-R cell neg_r is joined to XP and
XN through a chopper clocked by m1 and m1b. clock_gen makes m1, m1b, m2 and m2b from CLK, and aux_amp
(Mod1, its stage and spike filter, Mod2 and the integrator) takes XP and XN through Mod1. MBA mirrors
aux_amp's 1 uA bias off main_amp's IBP diode. The bias cell is still to come, and signoff/pending lists it.

The offset loop is drawn open. VYP and VYN of main_amp both sit at REF, which is the loop's static state,
and aux_amp's VY is left unloaded. Closed, VY would drive VYN (VY falls as XP - XN rises, so the loop is
negative there), but the integrator's own noise then reaches the input at several times the noise row
(review rows 59 and 67, risotron:case:integrator_noise). aux_amp and clock_gen run and draw their current
in every testbench, and the noise post script leaves aux_amp's nets out while the loop is open.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, common mode at REF, up to 175 Ohm source resistance per leg |
| OUT | output | OUT - REF = 100 (INP - INN) from an ideal source |
| REF | input | output reference and input common mode, VDD/2 in every testbench |
| CLK | input | 240 kHz clock into clock_gen, which divides it to the 120 kHz chopping clocks |
| VDD, VSS | supply | 3.0 V to 3.6 V; VSS is also the substrate |
| IBP | input | temporary: 5 uA PTAT bias for main_amp's tail, neg_r's NB and, through MBA, aux_amp, until the bias cell is placed |
| IBF | input | temporary: 5 uA flat bias for main_amp's other stages, until the bias cell is placed |

The input resistance is 2R differential (about 1 kOhm) and the gain is RF/(R + rsrc), so a source
resistance lowers it: 175 Ohm per leg takes 2.6 dB. The specification's gain row holds at rsrc = 0.

## Feedback array

R runs from each input to main_amp's inputs (XP, XN), RF from XN to OUT and from XP to REF. Every
resistor is made of one rppd unit, 1 um by 3.6 um (about 995 Ohm at tt). R is two units in parallel and RF
fifty in series, so the ratio holds whatever the sheet, the heads and the temperature do. The unit length is
set by `risotron size` from the noise line of R and RF (doc/sizing.md).

The 104 units and four dummies sit in one row, interleaved and mirrored about the centre:

```
D D FP FN FP FN ... FP FN RP RN RN RP FN FP ... FN FP D D
```

Every resistor has its centroid at the centre, and the RF units of the two sides alternate, so a gradient
along the row moves both sides alike. The dummies are tied to VSS at both ends. The wiring from INP and INN
to the R units adds to R directly, so it is kept wide and short (under 0.5 Ohm, doc/preamp_layout.md).

## Testbenches

| Testbench | Analysis | Figures |
|---|---|---|
| xschem/tb_ac.sch | AC, balanced input, CLK high and then low | gain_db, printed four times: least and greatest from 20 Hz to 20 kHz in each state |
| xschem/tb_noise.sch | .noise from INP - INN to OUT, CLK high and then low, with benches/noise_post.py | vn_1k (nV/rtHz) and nef over 20 Hz to 20 kHz with the whole supply current, for each state |
| xschem/tb_supply.sch | transient of a 240 kHz CLK, averaged over chopping periods 2 and 3 | idd (uA), averaged |
| xschem/tb_loop.sch | AC of the follower, or of the preamp with CLK high and then low; each run holds only its own circuit | pm (main_amp follower), pm_closed (preamp, each state) |
| xschem/tb_alpha.sch | AC of neg_r through its chopper across the feedback array | alpha, abs(RN) - 2 Ron and Vce of the cell's pair, each state (doc/neg_r.md) |
| xschem/tb_split.sch | AC, run by `risotron size` only | pm_split |
| xschem/tb_step.sch | two chopped transients of 18 periods, VY from REF + s and from REF - s, with benches/step_post.py | aux_tau (ms), and aux_tau_ratio against the tool's prediction |
| xschem/tb_offset.sch | prototype, timed only: one chopped transient of 24 periods from the operating point | vos_uv and drift_uv over the last two blocks of 10 periods |

Every preamp testbench loads OUT with 10 pF and 100 kOhm to REF and puts rsrc (0 by default) in each
input leg. IBP is a PTAT 5 uA and IBF a flat 5 uA, both from VDD, and both scale with the typical rppd
sheet over the corner's (260 Ohm against rsh_rppd of the corner's cornerRES.lib section), as the bias
cell's currents will. The source resistors and the load are noiseless in the noise testbench.

The ac, noise and loop testbenches hold CLK static, CLK high for state a (A to XP, B to XN) and low for
state b, and start clock_gen's flip-flop from nodesets in the matching state. The flip-flop is bistable
for either CLK level, and where ngspice falls back to gmin stepping the nodesets are lost, so a run may
solve the other state (review row 64). Until clock_gen has a set input, each row stands on the states
that were solved. The supply and step testbenches run CLK at 240 kHz.

The testbenches start from nodesets for the amplifier and the cell. The supply testbench solves with
KLU, because the extracted preamp's operating point needs gmin stepping, which KLU takes about three times
faster. The ac and loop testbenches keep ngspice's default solver: KLU found no operating point at
ff_cold_high in a clean clone's extraction (review row 32), and none at ss_hot_low with clock_gen in the
cell (review row 62). The noise testbench keeps it because ngspice runs no noise analysis with KLU. Gmin
is 1e-10, a hundred times ngspice's default, because the inner nodes of the off chopper switches left the
matrix singular at some corners. That moves the figures by less than 0.01%. The loop testbench's follower
run keeps ngspice's default gmin, so the loop testbench sets gmin in .control for the preamp's runs only
(review row 74). Source stepping ramps every
independent source, so below about 2 V the chopper's switches opened and the cell latched on the way to the
operating point at ss_cold_low. CLK is therefore a behavioural source in the static testbenches, which
source stepping leaves at its full value. The loop testbench holds the main_amp follower and the preamp,
which share no node, and each run solves one of them: without rsrc the follower (phase_margin), with rsrc
the preamp (loop_margin). The two instance lines and their nodesets stand inside .if (rsrc < 0) and its
.else in the deck's code block, so each run holds only its own circuit: unpowered in the same matrix,
either one kept the other from an operating point in some extraction (review rows 74 and 77). Both
symbols stay in the schematic with spice_ignore, so that xschem still writes the cells. The supply and offset testbenches integrate with Gear at trtol 1 and reltol 1e-4, as the step
testbench does. The trapezoidal rule stopped at six of seven corners after extraction (review row 75), and
Gear at the default reltol stalled at three corners on the schematic (review row 61).

The step testbench is built but sign-off does not run it while the offset loop is open, since VY then
drives nothing (risotron:bench:step). It starts the integrator at VY = REF + s and then, after alterparam and reset, at
REF - s. s = 1 mV / null_gain puts 1 mV at the input through the nulling pair. The netlister takes
null_gain from [loop.aux_tau] of design/sizes.toml, where a figure of the tool's is written
key=table.group.name in the deck. Each run averages VY over chopping periods 2 and 17. For a first-order
loop the difference D of the two runs decays as 2 s exp(-t/tau) wherever the null lies, so
tau = 15 T / ln(D1/D2). The deck checks that each run starts from its own VY, and it prints no aux_tau
unless D is positive in both periods. An inverted loop makes D grow and prints a negative tau, which the
row refuses. benches/step_post.py divides aux_tau by the tool's prediction for the corner from the same
table. The deck needs trtol 1. At the default trtol the time step stalled at a CLK edge at ff_cold_high,
and tau came out 22% long at ss_hot_low, because Mod2's kicks into the integrator were not resolved. Its
bias sources scale with the corner's rppd sheet against the typical one, as the bias cell's will.

The noise testbench holds CLK static, so .noise leaves the flicker noise of every device behind a chopper at
baseband, where the running chopper would not. benches/noise_post.py moves it. For each device of the
negative-R cell (instance xnr) the flicker density of every generator goes to the odd harmonics of 120 kHz,
and its thermal and shot noise stay where they are. The deck runs `noise v(out) vin dec 20 20 20k 1` once
for each chopper state, selects the spectrum plot with `setplot previous` (the noise command leaves the
integrated plot current) and writes it in ASCII to noise_a.raw and noise_b.raw in its run folder. It also
prints idd_ua and kelvin. The noise bench runs `python3 benches/noise_post.py --dut xdut --chopped xnr` as
its post script. It prints vn_1k and nef for
each state, so the deck must no longer print those two itself. The script's `--help` gives the deck's exact
lines. In the schematic netlist a device of xnr is found by its instance path (xdut.xnr.xm3), and in the
extracted netlist, where devices are renumbered, by its nets, which keep the cell's name (xnr_tail).

The preamp's loop closes inside the cell, where no series probe can be inserted. pm_closed is therefore
taken from two AC runs of the cell with probes at XP, XN and OUT: the input run gives the amplifier's gain
under its real loads, v(OUT) / v(XP - XN), and a run with a test current into OUT gives the feedback ratio,
-v(XP - XN) / v(OUT), because only OUT drives the network then. Their product is the loop gain. A second
testbench, xschem/tb_split.sch, joins main_amp, the feedback array and the cell through its chopper itself
and breaks that loop at OUT with a Tian probe (pm_split). `risotron size` runs it on the schematic, where the two agree within
0.01 degrees. It is not run on the extracted cells, because the feedback cell extracted on its own is not
the array that the preamp extraction holds (review row 30).

## Current budget

The supply row holds at 3.3 V at every corner, 85 C included, where the PTAT currents are 1.19 times their
27 C value and the bench's IBP and IBF follow the corner's rppd sheet. `risotron size` gives each part a
share at the worst corner, ff_hot_low (3.3 V, 85 C, res bcs): main_amp is predicted from its branch
currents, aux_amp and clock_gen keep the plan's lines, and the negative-R cell gets what is left of 190 uA
(design/preamp_budget.md). The parts' own currents were read once on the schematic, from a hand-edited copy
of the supply testbench's run at commit 7dd64e7 with a 0 V source in each part's VDD line inside the cell
(`signoff sim signoff/preamp.toml supply --schematic`, then ngspice on the edited copy):

| Part | Share, ff_hot_low | Schematic, ff_hot_low | Schematic, tt |
|---|---|---|---|
| main_amp with the bench's IBP and IBF | 105.8 uA | 106.5 uA (94.4 + 6.6 + 5.6) | 88.0 uA |
| negative-R cell | 69.6 uA as sized (72.2 left) | 70.7 uA | 53.5 uA |
| aux_amp with its 1 uA bias (MBA) | 8.0 uA, plan's line | 9.3 uA | 7.1 uA |
| clock_gen, averaged | 4.0 uA, plan's line | 2.7 uA | 2.8 uA |
| total | 187.4 uA | 189.3 uA | 151.3 uA |
| bias core and start-up, still to come | room left under 200 uA | 10.7 uA | |

After extraction the supply testbench gives 190.8 uA at ff_hot_low (see Figures), so the bias core has
9.2 uA of room. aux_amp takes 1.3 uA more than its line and clock_gen 1.3 uA less.

## Figures

After extraction, from `signoff run signoff/preamp.toml` on commit 7dd64e7 (spec OPEN, 18 of 21 items
passed, the three open ones being the offset, startup and recovery rows on the pending list), at the
specification's three corners and the four crossings. The top cell holds clock_gen and aux_amp, running,
with the offset loop drawn open, and IBP and IBF follow the corner's rppd sheet. Each figure of the preamp
is the worse of the two chopper states.

| Row | Limit | tt | ss_hot_low | ff_cold_high | Worst of all seven |
|---|---|---|---|---|---|
| noise_1k | 8 nV/rtHz | 6.23 | 7.22 | 5.17 | 7.22 (ss_hot_low) |
| supply_current at 3.3 V | 200 uA | 152.5 | 156.3 | 144.6 | 190.8 (ff_hot_low; 189.8 at ss_hot_low_bcs) |
| gain, band least and greatest | 39.5 to 40.5 dB | 39.98 to 40.06 | 39.93 to 40.05 | 40.02 to 40.07 | 39.929 (ss_cold_low, ff_cold_high_wcs), 40.065 (ff_cold_high) |
| loop_margin, rsrc 0 and 175 Ohm | 55 deg | 84.5, 80.4 | 85.1, 81.7 | 83.7, 78.6 | 76.4 (ss_hot_low_bcs, 175 Ohm) |
| phase_margin (main_amp follower) | 55 deg | 90.2 | 86.9 | 93.6 | 80.3 (ss_hot_low_bcs) |
| alpha_corners, rsrc 0 and 175 Ohm | 1.15 | 2.42, 1.80 | 2.38, 1.82 | 2.41, 1.75 | 1.665 (ss_hot_low_bcs, 175 Ohm) |
| alpha_mismatch, 40 samples at tt, 175 Ohm | 1.15 | 1.753 to 1.983 | | | 1.753 |
| vce of the cell's pair | 0.4 to 1.5 V | 0.751 | 0.698 | 0.815 | 0.687 to 0.822 |
| vce of main_amp's pair | 0.4 to 1.5 V | 0.822 | 0.820 | 0.816 | 0.696 to 0.875 |
| nef (stretch) | 4 | 2.87 | 2.81 | 2.99 | 3.01 (ff_cold_high_wcs) |
| area | 80,000 um2 | | | | 60,875 (preamp's box, 304.83 um x 199.70 um) |

The clock and aux rows of clock_gen and aux_amp are in doc/clock_gen.md and doc/aux_amp.md; in this run
they were all met (clock_delay_ratio 0.746 to 0.838, duty errors of m1 and m2 under 0.02%, the spike
filter's corner 249 to 351 kHz, the stage's gain at 120 kHz 6.92 or more).

The negative-R cell brought the noise row in: at ss_hot_low it went from 8.76 nV without the cell to
6.94 nV in the run on commit 0031016, before the cell was resized for the supply shares. The npn wiring
that the extraction leaves out adds about 0.5 nV in power there (doc/neg_r.md). With the cell the noise
gain is about 45, so the loop's crossover rose to about 140 kHz and pm_closed fell by 2 to 7 degrees.

Extraction raises the gain by about 0.07 dB against the schematic, mostly through the jumpers and returns
in each RF chain. The wiring in series with R is under 0.5 Ohm a side, and each ohm there costs 0.017 dB.

## Offset bench prototype

The next issue's offset bench was timed as a prototype, xschem/tb_offset.sch: one mismatch sample of the
extracted preamp at tt, the operating point and 200 us of chopped transient (24 chopping periods), with the
offset loop open and without the presets that the real bench takes from two static operating points. The
command `signoff sim signoff/offset_prototype.toml offset --corner tt --samples 2 --out build/offset_prototype`
on commit 7dd64e7 took 1437 CPU seconds on two cores (12.6 minutes of wall time), extraction included.
Sample 2's deck, run again alone with ngspice on one core, took 624 CPU seconds, and sample 1's deck, in a
hand-edited copy with the same options, 726. At about 10 to 12 CPU-minutes a sample, 40 samples would take
400 to 480 CPU-minutes, against the 110 CPU-minutes that the whole CI run aims at (finding R3): the real
bench must run much shorter after its preset, or fewer samples must gate CI. With the trapezoidal rule the
transient stopped at 4.58 us (review row 75). The samples printed vos_uv of -1426 and +662 uV, the open
loop's offset, and drift_uv of 0, since nothing integrates while the loop is open.

## Faults

From the same run on commit 7dd64e7; each fault is patched into a copy of the project and judged on its row.

| Fault | Patch | Result in the same run |
|---|---|---|
| rppd_ratio_skewed | 54 RF units a side in place of 50 (RF/R = 108) | caught by the gain row: 40.57 to 40.73 dB, all 25 values over 40.5 |
| comp_cap_quarter | CS cut to a quarter (31.25 um MIMs) | caught by the phase-margin row: 47.5 deg at ss_hot_low_bcs, 48.9 at ff_hot_low and 54.95 at ss_hot_low, 3 of 7 corners under 55 |
| clock_ratio_test | clock_gen's delay capacitors cut to a quarter | caught by the clock_delay_ratio row: 0.237 to 0.258 against at least 0.6 |
| guard_ring_deleted | main_amp's ring removed | caught by the own ring check |

comp_cap_quarter is caught at ss_hot_low by only 0.05 deg, and at tt (56.5 deg) and ff_cold_high (58.3)
it is not: the row catches it at the three 85 C corners. The fault
aux_demodulator_inverted is written (tests/faults/aux_demodulator_inverted.patch) but not registered,
because the row that must catch it, aux_tau, waits for the offset loop to close (signoff/pending).
