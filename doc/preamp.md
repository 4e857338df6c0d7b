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
| xschem/tb_loop.sch | AC of the follower, or of the preamp with CLK high and then low; the preamp cell stands in the deck only in the runs with rsrc | pm (main_amp follower), pm_closed (preamp, each state) |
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
the preamp (loop_margin), while the follower is left unpowered. The preamp's instance line and its
nodesets stand inside .if (rsrc >= 0) in the deck's code block, so the follower's run does not hold the
cell at all: unpowered in the same matrix, it kept the follower from an operating point in an extraction
(review row 74). The symbol stays in the schematic with spice_ignore, so that xschem still writes the
cells. The supply and offset testbenches integrate with Gear at trtol 1 and reltol 1e-4, as the step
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
27 C value. main_amp and the negative-R cell are measured, and the parts still to come keep the shares
they were given before the cell was designed:

| Part | Share at 85 C and 3.3 V |
|---|---|
| main_amp with IBP and IBF, and the negative-R cell (measured, ff_hot_low) | 172.6 uA |
| auxiliary path and integrator | 12 uA |
| clock divider and delay, averaged | 5 uA |
| bias core and start-up, beyond IBP and IBF | 6 uA |
| total | 195.6 uA |

The cell takes 60 uA at 27 C, against its share of 62 uA. That leaves 4.4 uA against the row's 200 uA.

## Figures

After extraction, from `signoff run signoff/preamp.toml` on commit 0031016 (its layout in
doc/preamp_layout.md), at the specification's three corners and the four crossings. Each figure of the
preamp is the worse of the two chopper states.

| Row | Limit | tt | ss_hot_low | ff_cold_high | Worst of all seven |
|---|---|---|---|---|---|
| noise_1k | 8 nV/rtHz | 6.06 | 6.94 | 5.17 | 6.94 (ss_hot_low) |
| supply_current at 3.3 V | 200 uA | 151.9 | 171.8 | 128.8 | 172.6 (ff_hot_low) |
| gain, band least and greatest | 39.5 to 40.5 dB | 40.01 to 40.08 | 40.00 to 40.07 | 40.02 to 40.09 | 39.99 (ff_cold_high_wcs), 40.09 (ff_cold_high) |
| loop_margin, rsrc 0 and 175 Ohm | 55 deg | 86.5, 82.7 | 86.5, 82.4 | 86.3, 82.4 | 80.3 (ss_hot_low_bcs, 175 Ohm) |
| phase_margin (main_amp follower) | 55 deg | 87.8 | 89.0 | 87.2 | 72.3 (ss_hot_low_bcs) |
| alpha_corners, rsrc 0 and 175 Ohm | 1.15 | 2.14, 1.59 | 1.93, 1.47 | 2.34, 1.70 | 1.469 (ss_hot_low, 175 Ohm) |
| alpha_mismatch, 40 samples at tt, 175 Ohm | 1.15 | 1.586 to 1.756 | | | 1.586 |
| vce of the cell's pair | 0.4 to 1.5 V | 0.755 | 0.706 | 0.816 | 0.688 to 0.827 |
| nef (stretch) | 4 | 2.80 | 2.85 | 2.84 | 3.05 (ss_cold_low) |
| area | 80,000 um2 | | | | 45,695 (preamp's box) |

The negative-R cell brought the noise row in: at ss_hot_low it went from 8.76 nV without the cell to
6.94 nV. The npn wiring that the extraction leaves out adds about 0.5 nV in power there (doc/neg_r.md),
which would make it about 6.96 nV. With the cell the noise gain is about 45, so the loop's crossover rose
to about 140 kHz and pm_closed fell by 2 to 7 degrees.

Extraction raises the gain by about 0.07 dB against the schematic, mostly through the jumpers and returns
in each RF chain. The wiring in series with R is under 0.5 Ohm a side, and each ohm there costs 0.017 dB.

## Faults

| Fault | Patch | Result in the same run |
|---|---|---|
| rppd_ratio_skewed | 54 RF units a side in place of 50 (RF/R = 108) | caught by the gain row: 40.65 to 40.76 dB, all 28 values over 40.5 |
| comp_cap_quarter | CS cut to a quarter | caught by the phase-margin row: 43.6 deg at ss_hot_low_bcs, 2 of 7 corners under 55 |
| guard_ring_deleted | main_amp's ring removed | caught by the own ring check |
