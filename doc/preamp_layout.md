# preamp layout

The top cell holds main_amp and the rppd feedback array. Both cells are drawn by klayout.db scripts in
layout/cells/, and preamp.py reads the two built GDS files rather than drawing them again.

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

## Top cell

The feedback row stands on the left of main_amp, turned so that its X side faces main_amp's left edge. It
is moved along y until its XP and XN risers line up with main_amp's INP and INN tracks, so XP and XN cross
the 4 um gap as two straight Metal2 lines. OUT and IBP run down the gap on Metal3 to the bottom edge, with
a branch of OUT into main_amp. REF runs up the gap to VYN and crosses main_amp on Metal5 to VYP on its right
edge. VSS joins the row's tie to main_amp's VSS pin on Metal1. The labels inside the two sub-cells are
removed in the top cell, because main_amp's INP and INN lie on the top cell's XP and XN.

| Port | Edge | Layer |
|---|---|---|
| INP | left | Metal2 |
| INN | left | Metal1 |
| OUT, IBP, CLK | bottom | Metal3 |
| VSS, VDD | top | Metal1 |
| REF | right | Metal5 |
| IBF | right | Metal1 |

CLK is a stub that connects to nothing until the choppers are placed.

## Figures

These come from Magic's extraction of build/gds/feedback.gds (`signoff extract signoff/preamp.toml
feedback`), with the unit bodies taken as ideal. Magic gives each rppd head about 5 Ohm of contact, which
the kit's model leaves out when `postsim=1`, so the head contacts are not counted as wiring here.

| Figure | Value |
|---|---|
| INP port to the RP heads | 0.34 Ohm |
| INN port to the RN heads | 0.10 Ohm |
| added to R, P and N side | 0.42 Ohm, 0.44 Ohm |
| added to RF by jumpers and returns, P and N side | 362 Ohm, 367 Ohm |
| feedback cell | 199.7 um x 12.4 um |
| preamp cell | 169.8 um x 199.7 um (33,900 um2) |

The RF wiring raises the gain by about 0.6% (0.05 dB), on both sides alike.
