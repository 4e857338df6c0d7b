# preamp layout

The top cell holds main_amp, the rppd feedback array, the negative-R cell neg_r with its chopper, and the
clock inverter that makes CLKB. Every cell is drawn by a klayout.db script in layout/cells/, and preamp.py
reads the built GDS files of its four sub-cells rather than drawing them again. All sizes come from
design/sizes.toml. Besides the committed sizes, the scripts were built and checked (DRC, LVS and the ring
check) with three other sets in scratch copies of that file:

| Set | neg_r tail | neg_r sources | Degeneration l | Switch | preamp |
|---|---|---|---|---|---|
| small | 28u/14 | 28u/14 | 0.5u | 20u/4 | 215.2 um x 199.7 um |
| odd | 38u/19 | 42u/21 | 2.5u | 60u/12 | 228.8 um x 199.7 um |
| large | 52u/26 | 52u/26 | 6u | 80u/16 | 245.6 um x 199.7 um |

## Feedback row

Every resistor of the array is made of straight rppd units of the size in design/sizes.toml
(`[feedback.unit]`). The units stand in one row in the order of `risotron.feedback.arrangement()`, at a
pitch of w + 0.82 um, which is the least that keeps the SalBlock shapes 0.42 um apart. The row is mirrored
about its centre and the RF units of the two sides alternate, so a gradient along the row moves both
sides alike. Two dummies at each end have both heads on VSS, and LVS drops them.

R of each side is two units in parallel at the centre of the row, and RF is 50 units in series. Each RF
chain starts next to its R units, runs out to one end of the row, comes back on a Metal3 track under the
row and runs in to the centre again, so XP, XN, OUT and REF all leave the row near its centre. Series units
are joined at alternate ends. Because the chains interleave, each jumper passes over a head of the other
chain, so one chain uses a Metal2 bar at the heads and the other a Metal1 track beyond them. FP takes
Metal2 at the top and Metal1 at the bottom, FN the other way round, and both chains get the same count of
vias.

The wiring from INP and INN to the R units carries the R current and is part of R, so it is wide and short.
INN joins its two adjacent heads on a Metal1 plate. INP crosses it on Metal2 from two plates with 25 vias
each. At the X side the roles swap: XP is a Metal1 bar, and XN reaches Metal2 through a plate with 30 vias.
The risers that main_amp senses carry no current.

| Port | Edge | Layer |
|---|---|---|
| INP | bottom | Metal2 |
| INN | bottom | Metal1 |
| XP, XN, OUT, REF | top | Metal2 |
| VSS | left | Metal1 |

A substrate tie (contacted p+ Activ under Metal1) runs along the top of the row and down both ends, 1 um
from the resistors' implants, because every rppd body is on VSS.

## Negative-R cell

neg_r is mirrored about its vertical centre line. From the bottom up it holds the tail, the two emitter
resistors, the npn row in its guard ring, MPD and the rows of the collector sources, with the hold
capacitor over them.

| Part | Placement |
|---|---|
| npn row | QD1 Q1 Q2 QD2 at the PCell's pitch of 6.7 um, in a ring of contacted p+ Activ under Metal1 (0.6 um wide, 0.18 um from the PCells' pSD) tied to VSS, as in main_amp |
| RE1, RE2 | one straight rppd each, centred under Q1 and Q2, 1 um below the ring's pSD |
| MT, MNL | MT in half rows left and right of the centre line, MNL at the centre of the top row |
| MPA, MPB | MPA in rows right of the centre line, MPB mirrored on the left, MPD centred below them |
| CH1, CH2 | one cap_cmim each over the source rows, CH1 left of the centre line and CH2 right of it |

The sources are folded into rows of equal fingers. The script tries every fold and takes the narrowest one
whose outline stays within 80 um of height, which is what fits above the chopper in the top cell. The tail
is folded to the same width. Rows alternate in orientation, so that two rows face their drain bars
together on one shared bar and the next two have their tie strips touch.

A is the collector of Q1, the base of Q2 and the drain of MPA, and B the other way round. Each has a trunk
on Metal3 and Metal4 (1.2 um wide) one pitch from the centre, A on the right and B on the left, that runs
from the top source row down to the cell's bottom edge, where A and B are labelled. A base reaches its
own side's trunk on a Metal1 strap under the base bar, so the base wiring is short. The collectors cross
over to the other side on two Metal2 tracks above the row, B's next to the row and A's above it. Here A
and B are not mirror images: A's riser and trunk are each 0.9 um longer.

Each emitter goes straight down on Metal4 (1 um wide) to a Metal1 plate over its resistor's upper head,
with 12 vias on each level at the emitter and 15 at the resistor. The lower heads are joined by T, which
drops on two Metal3 lines to the tail's drain bars. PG runs on Metal3 along the centre line from MNL's
drain past the ring to MPD and every source gate line. NB is a Metal3 line at the left edge that takes
every tail gate line.

The hold capacitor lies over the source rows, where the cell has no Metal5 or TopMetal1 of its own, so it
takes no area. CH1 and CH2 have the size in `[neg_r.hold]` (18 um x 18 um at the committed sizes) and
stand side by side, CH1 (top plate A) over B's trunk and CH2 (top plate B) over A's. Each bottom plate
drops onto its own trunk through a Metal5 tab below the plate with 9 Via4. Each top plate crosses the gap
on a TopMetal1 tab to a 2.2 um Metal5 pad with 4 TopVia1, which is joined to the other bottom plate. A's
link lies above the middle of the pair and B's below it. Each link is the other turned half a turn about
the middle, which gives A and B the same plates, link lengths, layers and vias. The gap between the
bottom plates (3.36 um) is the least that keeps each TopMetal1 link 1.64 um from the other top plate with
its pad 0.3 um from the bottom plate it passes. Each bottom plate covers only its own side's rows and
trunk, so A and B couple equally to PG and VDD. With smaller sources, the rows are widened to the width of
the pair.

## Chopper

The four switches stand in two rows that meet at their drain bars on the centre line. The top row is
flipped and holds the CK switches (M2 left, M1 right), the bottom row holds the CKB switches (M3 left, M4
right). The drains of each column share one bar, so N is the left column and P the right one, and both
leave on Metal2 at the middle of the side edges. The source bars lie at the top and bottom, where M1 and
M3 share A and M2 and M4 share B. A and B therefore cross over between the top right and the bottom
left. Each runs down Metal3 on its own side, crosses on Metal4 0.9 um off the centre line and goes on down
Metal3 on the other side, so both have the same lengths and vias and meet once, where B's Metal4 passes
over A's lower Metal3. The crossing lines are 1.5 um wide and land on the source bars (1.0 um) with via
stacks up to 2.4 um long, because every switch carries the negative-R cell's current.

CK and CKB are the two gate lines, each across both switches of its row and up to Metal2 beyond both
ends. The Metal2 of P and N also covers the gate lines and the ends of the fingers under the crossing
(it is the columns' own drain net), so that A and B couple to P and N and not to CK on one side and CKB
on the other. The switches need no tie of their own, because a ring of contacted p+ Activ under Metal1
runs around the cell at VSS.

| Port | Edge | Layer |
|---|---|---|
| A, B | top, right and left | Metal3 |
| N, P | left, right | Metal2 |
| CK, CKB | right (also drawn to the left edge) | Metal2 |
| VSS | top left, on the ring | Metal1 |

A and B can also be taken from the source bars at the bottom, and CK and CKB from the left edge, when the
cell is placed the other way round.

## Top cell

The feedback row stands on the left of main_amp, turned so that its X side faces main_amp's left edge. It
is moved along y until its XP and XN risers line up with main_amp's INP and INN tracks, and the gap
between them holds a 4 um column of tracks next to the row and then neg_r. The chopper sits in that
gap just above XN, and neg_r stands on top of the chopper with the same centre line, so the chopper's A
and B meet neg_r's across a 1.5 um band on Metal3 and Metal4. Right of the chopper come P's drop, the CLK
track and the inverter (MIN, then MIP).

XP and XN run straight across the gap to main_amp as before. From the row to the chopper's drops they are
widened, and they carry the negative-R cell's current there. N's drop is nearer the row than P's, so XN
is 1.0 um wide and XP is widened to the same number of squares (2.25 um at the committed sizes, about 20
squares or 1.8 Ohm each). P's drop reaches as far above P as CKB lies below it, so that CK crosses it as
CKB does. CLK comes up from the bottom edge on Metal3, 3 um away from P's drop, to the inverter's gates
and the chopper's CK, and CLKB goes from the inverter's drains to the chopper's CKB.

OUT runs down the track column to the bottom edge, with a branch into main_amp. IBP does the same and also
runs up to neg_r's NB. REF runs up the column and crosses the chopper and main_amp on Metal5, and drops
to VYN at main_amp's left edge. VSS joins the row's tie to main_amp, neg_r, the chopper's ring and MIN.
neg_r's VDD rail joins main_amp's VDD stub along the top, and a Metal4 line comes down from the rail's
right end to MIP. The labels inside the sub-cells are removed in the top cell, because main_amp's INP and
INN lie on the top cell's XP and XN.

| Port | Edge | Layer |
|---|---|---|
| INP | left | Metal2 |
| INN | left | Metal1 |
| OUT, IBP, CLK | bottom | Metal3 |
| VSS, VDD | top | Metal1 |
| REF | right | Metal5 |
| IBF | right | Metal1 |

The gap below the chopper, left of main_amp's capacitors, and the strip above main_amp are left free for
the auxiliary path and the clock generator.

## Figures

The feedback figures come from Magic's extraction of build/gds/feedback.gds (`signoff extract
signoff/preamp.toml feedback`), with the unit bodies taken as ideal. Magic gives each rppd head about
5 Ohm of contact, which the kit's model leaves out when `postsim=1`, so the head contacts are not counted
as wiring here.

| Figure | Value |
|---|---|
| INP port to the RP heads | 0.34 Ohm |
| INN port to the RN heads | 0.10 Ohm |
| added to R, P and N side | 0.42 Ohm, 0.44 Ohm |
| added to RF by jumpers and returns, P and N side | 362 Ohm, 367 Ohm |
| feedback cell | 199.7 um x 12.4 um |
| neg_r cell | 57.6 um x 74.1 um (4,260 um2) |
| chopper cell | 28.9 um x 20.1 um (579 um2) |
| preamp cell | 228.8 um x 199.7 um (45,700 um2) |

The RF wiring raises the gain by about 0.6% (0.05 dB), on both sides alike.

### Wiring to the npn13G2 devices

Magic extracts no resistance in the wires to an npn13G2, so layout/cells/npn_wiring.py estimates it from
the same row geometry that main_amp.py and neg_r.py draw with (layout/primitives/npn_geometry.py). Each
wire is counted from the PCell's own bar or plate to the same kind of terminal of the next device on its
net: along the shared tracks and bus in main_amp, and to the crossing npn or the resistor's head in neg_r.
The sheet and via resistances are the targets of the kit's process specification (tables 2.13 and 2.14),
for example 110 mOhm per square on Metal1, 88 on Metal2 to Metal5 and 9 Ohm per via. Metal3 and Metal4 of
neg_r's trunks count in parallel. `python3 layout/cells/npn_wiring.py` prints the table:

| Device | Terminal | To | Squares | Vias | Ohm |
|---|---|---|---|---|---|
| main_amp Q1A | B | Q1B's base (INP) | Metal1 7.8, Metal2 67.0 | 2 Via1, 2 Via1 | 15.75 |
| main_amp Q1A | E | Q2A's emitter (bus) | Metal2 8.1 | none | 0.71 |
| main_amp Q1A | C | Q1B's collector (C1) | Metal1 3.8, Metal2 67.0 | 2 Via1, 2 Via1 | 15.31 |
| main_amp Q2A | B | Q2B's base (INN) | Metal1 3.8, Metal2 22.3 | 2 Via1, 2 Via1 | 11.38 |
| main_amp Q2A | E | Q2B's emitter (bus) | Metal2 8.1 | none | 0.71 |
| main_amp Q2A | C | Q2B's collector (C2) | Metal1 7.8, Metal2 22.3 | 2 Via1, 2 Via1 | 11.82 |
| main_amp Q1D | B | Q1E's base (INP), through the swap | Metal1 5.8, Metal2 18.3, Metal3 6.0 | 2 Via1, 2 Via1, 2 Via2, 2 Via2 | 20.78 |
| main_amp Q1D | C | Q1E's collector (C1), through the swap | Metal1 11.8, Metal2 18.3 | 2 Via1, 2 Via1, 2 Via1, 2 Via1 | 20.91 |
| main_amp Q2D | B | Q2E's base (INN), through the swap | Metal1 11.8, Metal2 63.0 | 2 Via1, 2 Via1, 2 Via1, 2 Via1 | 24.84 |
| main_amp Q2D | C | Q2E's collector (C2), through the swap | Metal1 5.8, Metal2 63.0, Metal3 6.0 | 2 Via1, 2 Via1, 2 Via2, 2 Via2 | 24.71 |
| neg_r Q1 | B | Q2's collector (B) | Metal1 3.7, Metal2 12.6, Metal3 and Metal4 2.8 | 6 Via1, 6 Via2, 6 Via2, 6 Via1 | 7.64 |
| neg_r Q1 | E | RE1's upper head | Metal4 5.2 | 12 Via2, 12 Via3, 15 Via1, 15 Via2, 15 Via3 | 3.75 |
| neg_r Q1 | C | Q2's base (A) | Metal1 4.6, Metal2 12.6, Metal3 and Metal4 3.7 | 6 Via1, 6 Via2, 6 Via2, 6 Via1 | 7.78 |
| neg_r Q2 | B | Q1's collector (A) | as Q1's C | | 7.78 |
| neg_r Q2 | E | RE2's upper head | as Q1's E | | 3.75 |
| neg_r Q2 | C | Q1's base (B) | as Q1's B | | 7.64 |

The main_amp rows are those of eight devices a side. Every other wire of the pair that stays on one half of
the row has the figures of Q1A's (to a device three places on) or of Q2A's (to the neighbour), with base and
collector exchanged where the long riser is the other one, and every emitter has 0.71 Ohm. Q1D and Q2D are
the last devices left of the centre, and their wires cross to the other half through the track swap. The
two Via1 cuts under each riser (4.5 Ohm) set most of the base and collector wiring. In neg_r A's wire is
0.14 Ohm above B's, which is the 0.9 um of riser and trunk noted above. `tests/test_npn_wiring.py` builds
neg_r and checks the emitter's Metal4 squares against the drawn drop, and builds main_amp and checks that
every riser lands on the track the estimate puts it on.

### Extracted wiring capacitance

From `signoff extract signoff/preamp.toml neg_r chopper preamp`, all wiring capacitance of each net to
every other net. CH1 and CH2 are devices in the extracted netlists, so their own capacitance is not
counted here.

| Cell | Total | Nets |
|---|---|---|
| neg_r | 324 fF | A 47.8, B 47.6, E1 2.4, E2 2.4, T 19.5, PG 205, NB 58.0 fF |
| chopper | 71.6 fF | A 20.1, B 20.0, P 18.0, N 18.5, CK 19.4, CKB 19.4 fF |
| preamp | 1510 fF | XP 61.4, XN 54.2, RA 68.8, RB 69.0, CLK 30.5, CLKB 22.6 fF |

Inside the chopper, CK and CKB couple by 3.09 fF each to P and to N. To A and B they differ by the
crossing: CK to A 1.97 fF and to B 1.90 fF, CKB to A 1.91 fF and to B 1.96 fF. In the top cell CLK
couples 3.78 fF to XP and 3.15 fF to XN, and CLKB 3.57 fF and 3.15 fF. In neg_r, E1 couples 0.55 fF to B
and 0.18 fF to A, E2 0.44 fF to A and 0.27 fF to B, because the collector tracks cross above the row.

Against the same cell drawn without them, the hold capacitor's plates and links add 13.1 fF of wiring to
each of A and B (5.2 fF between them, 3.3 fF to PG, 2.6 fF to VDD and 2.0 fF to VSS). The table gives the
wiring of A and B to each other and to ground (VSS). In the top cell they are RA and RB, which also join
the chopper.

| Nets | neg_r | preamp |
|---|---|---|
| A to B (RA to RB) | 6.68 fF | 8.89 fF |
| A to VSS (RA) | 10.78 fF | 14.91 fF |
| B to VSS (RB) | 10.45 fF | 14.57 fF |
