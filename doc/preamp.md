# preamp

preamp is the top cell. For now it holds main_amp closed by the rppd feedback array as an inverting
difference amplifier, so OUT - REF = (RF/R) (INP - INN) with RF/R = 100, and the negative-R cell neg_r,
which is joined to XP and XN through one chopper clocked by CLK and its inverse. The other two choppers,
the auxiliary path, the clock generator and the bias cell are placed in later steps, and signoff/pending
lists each of them.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, common mode at REF, up to 175 Ohm source resistance per leg |
| OUT | output | OUT - REF = 100 (INP - INN) from an ideal source |
| REF | input | output reference and input common mode, VDD/2 in every testbench |
| CLK | input | 240 kHz clock; drives the chopper between XP, XN and neg_r, and the inverter that makes CLKB |
| VDD, VSS | supply | 3.0 V to 3.6 V; VSS is also the substrate |
| IBP | input | temporary: 5 uA PTAT bias for main_amp's tail and neg_r's NB, until the bias cell is placed |
| IBF | input | temporary: 5 uA flat bias for main_amp's other stages, until the bias cell is placed |

VYP and VYN of main_amp are tied to REF inside the cell, which is the static state of the offset loop.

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
| xschem/tb_ac.sch | AC, balanced input, CLK low | gain_db, printed twice: least and greatest from 20 Hz to 20 kHz |
| xschem/tb_noise.sch | .noise from INP - INN to OUT, CLK low | vn_1k (nV/rtHz), nef over 20 Hz to 20 kHz with the whole supply current |
| xschem/tb_supply.sch | transient over 10 periods of a 240 kHz CLK | idd (uA), averaged |
| xschem/tb_loop.sch | AC | pm (main_amp follower), pm_closed (preamp) |
| xschem/tb_split.sch | AC, run by `risotron size` only | pm_split |

Every testbench loads OUT with 10 pF and 100 kOhm to REF, feeds IBP with a PTAT 5 uA and IBF with 5 uA, both
from VDD, and puts rsrc (0 by default) in each input leg. The source resistors and the load are noiseless in
the noise testbench.

The noise testbench holds CLK low, so .noise leaves the flicker noise of every device behind a chopper at
baseband, where the running chopper would not. benches/noise_post.py moves it. For each device of the
negative-R cell (instance xnr) the flicker density of every generator goes to the odd harmonics of 120 kHz,
and its thermal and shot noise stay where they are. The deck runs `noise v(out) vin dec 20 20 20k 1` once
for each chopper state, selects the spectrum plot with `setplot previous` (the noise command leaves the
integrated plot current) and writes it in ASCII to noise_a.raw and noise_b.raw in its run folder. It also
prints idd_ua and kelvin. Once the deck writes these files and the cell is placed, the noise bench runs
`python3 benches/noise_post.py --dut xdut --chopped xnr` as its post script. It prints vn_1k and nef for
each state, so the deck must no longer print those two itself. The script's `--help` gives the deck's exact
lines. In the schematic netlist a device of xnr is found by its instance path (xdut.xnr.xm3), and in the
extracted netlist, where devices are renumbered, by its nets, which keep the cell's name (xnr_tail).

The preamp's loop closes inside the cell, where no series probe can be inserted. pm_closed is therefore
taken from two AC runs of the cell with probes at XP, XN and OUT: the input run gives the amplifier's gain
under its real loads, v(OUT) / v(XP - XN), and a run with a test current into OUT gives the feedback ratio,
-v(XP - XN) / v(OUT), because only OUT drives the network then. Their product is the loop gain. A second
testbench, xschem/tb_split.sch, joins main_amp and the feedback array itself and breaks that loop at OUT
with a Tian probe (pm_split). `risotron size` runs it on the schematic, where the two agree within
0.01 degrees. It is not run on the extracted cells, because the feedback cell extracted on its own is not
the array that the preamp extraction holds (review row 30).

## Current budget

The supply row holds at 3.3 V at every corner, 85 C included, where both PTAT currents are 1.19 times their
27 C value. main_amp with its two bias currents is the only part measured so far. The other parts get their
shares now, at 85 C and 3.3 V, so that each is designed to a number:

| Part | Share at 85 C and 3.3 V |
|---|---|
| main_amp with IBP and IBF (measured, ff_hot_low) | 99.4 uA |
| negative-R cell, PTAT (62 uA at 27 C) | 74 uA |
| auxiliary path and integrator | 12 uA |
| clock divider and delay, averaged | 5 uA |
| bias core and start-up, beyond IBP and IBF | 6 uA |
| total | 196.4 uA |

That leaves 3.6 uA against the row's 200 uA, which is thin. If a share is missed, main_amp's two 5 uA
references can be halved (one-finger diodes) to win about 5 uA.

## Figures

After extraction, from `signoff run signoff/preamp.toml` on commit 9213105 (the extracted preamp, its
layout in doc/preamp_layout.md), at the specification's three corners and the four crossings:

| Row | Limit | tt | ss_hot_low | ff_cold_high | Worst of all seven |
|---|---|---|---|---|---|
| noise_1k | 8 nV/rtHz | 7.76 | 8.76 | 6.64 | 8.76 (ss_hot_low), missed |
| supply_current at 3.3 V | 200 uA | 90.5 | 99.0 | 80.6 | 99.4 (ff_hot_low) |
| gain, band least and greatest | 39.5 to 40.5 dB | 39.82 to 40.10 | 39.75 to 40.09 | 39.89 to 40.12 | 39.75 (ss_hot_low) |
| loop_margin, rsrc 0 and 175 Ohm | 55 deg | 88.4, 87.7 | 88.6, 88.1 | 88.2, 87.3 | 86.7 (ss_hot_low_bcs, 175 Ohm) |
| phase_margin (main_amp follower) | 55 deg | 87.8 | 89.0 | 87.2 | 72.3 (ss_hot_low_bcs) |
| nef (stretch) | 4 | 2.69 | 2.65 | 2.81 | 2.94 (ff_cold_high_wcs) |
| area | 80,000 um2 | | | | 33,901 (preamp's box) |

The noise row is missed at ss_hot_low, ff_hot_low (8.35) and ss_hot_low_bcs (8.35) and met at the four
cold or typical corners. Without the negative-R cell, R and RF give 4.68 nV at ss_hot_low and the raw main
path 7.39 nV, which add to 8.76 nV. At alpha = 2 the cell halves the main path's share, and it is placed in
the next step.

Extraction raises the gain by about 0.1 dB against the schematic, mostly through the 362 Ohm of jumpers and
returns in each RF chain. The wiring in series with R is under 0.5 Ohm a side, and each ohm there costs
0.017 dB.

## Faults

| Fault | Patch | Result in the same run |
|---|---|---|
| rppd_ratio_skewed | 54 RF units a side in place of 50 (RF/R = 108) | caught by the gain row: 40.36 to 40.78 dB, 10 of 14 values over 40.5 |
| comp_cap_quarter | CS cut to a quarter | caught by the phase-margin row: 43.6 deg at ss_hot_low_bcs, 2 of 7 corners under 55 |
| guard_ring_deleted | main_amp's ring removed | caught by the own ring check |
