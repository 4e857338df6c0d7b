# aux_amp layout

aux_amp is drawn by layout/cells/aux_amp.py from our own primitives, with the two modulators placed as
instances of the built chopper cell, which the script reads from build/gds/chopper.gds. Every size comes
from design/sizes.toml and the chain length from FILTER_UNITS in xschem/cells_sch.py, so the script
follows the sizing tool without edits. At the sizes of commit 4383197 (integrator pair 0.3 um by 20 um,
CFa 53.5 um) the cell is 137.42 um x 60.96 um.

## Floorplan

The cell reads from left to right in signal order. Mod1 sits in the lower left corner, turned half a turn
so that INP and INN leave at the bottom edge and M1 and M1B at the left edge. The input pair stands over
it with its drains facing down, in an NWell of its own that is tied to T. MPB and MT share a VDD well
above the pair, and MT's drain bar drops onto the pair's ties at the pair's centre line.

The middle column holds the four loads at the bottom and the two filter chains above them. Each chain is
one rppd primitive of 20 segments, so LVS merges the units of the schematic into one length. CF1 and CF2
stand over the loads between the two halves of CFa, and their stacked pads land directly on the drain
bars of M5A and M5B. Mod2 sits in the lower right corner, unturned, with M7B and M7A above it, the
integrator's mirror on them with its drains up, and the integrator pair (NWell at TI) stood on end above
the mirror, drains outward, so that each drain drops straight onto the mirror drain below it. The pair's
gate bars run down past its feet onto a Metal1 line over the mirror's drains, where IN and IP reach them.
TI leaves the pair's well tie on Metal3 for MTI's drain. MTI is turned upright along the right edge
because of its 50 um gate.

CFa1 and CFa2 cover the two sides on Metal5 and TopMetal1. Their bottom plates are tied to VSS through
stacks from the bottom rail and from the mirror's ties. Their top plates are bridged on TopMetal1 across
the middle, where a stack brings VY down to Metal3. The Metal5 level sets the width of the cell, since it
has to hold CFa1, CF1 and CF2 with their pads, and CFa2 side by side.

## Matching

The input pair, the two load rows, M7A and M7B, the integrator pair and its mirror are each mirrored about
their own centre line, and the two chains are mirrored about the centre of the middle column. FP and FN
leave the chains at the outer ends and REF where the chains meet. CF1 is turned half a turn, so both FP
pads are on the left of the capacitor column and both FN pads on its right. FP reaches Mod2 over a longer
path than FN does, because Mod2's A pin is the farther one.

The chopper clocks stay at the outer edges. M1 and M1B leave Mod1 at the left edge, and M2 and M2B leave
Mod2 beyond IP at the right edge and run down to the bottom edge. In the extraction, M2 and M2B couple to
FP and FN by the same 1.9 to 2.0 fF as they do in the chopper cell alone. IP picks up about 0.4 fF more
from M2 than the chopper alone shows, where IP's riser crosses the M2 line.

## Ports

| Port | Edge | Layer |
|---|---|---|
| INP, INN | bottom, at Mod1's A and B | Metal3 |
| M1, M1B | left | Metal2 |
| M2, M2B | bottom, right of Mod2 | Metal3 |
| IBA, VDD | left | Metal1 |
| VSS | left end of the bottom rail | Metal1 |
| REF, VY | top, near the centre | Metal3 |

## Results

The table below is for the layout of commit a999ac9, before the integrator was stood on end. The layout of
commit 4383197 was judged inside the top cell only: `signoff run signoff/preamp.toml --only drc,lvs` passed
DRC and LVS for all 11 cells, and `make check-rules` passed.

The cell alone was judged with an uncommitted configuration, signoff/aux_only.toml, which holds kind =
"analog", kit = "ihp-sg13g2" and a library of cells = ["chopper", "aux_amp"] with the layout and netlist
paths and parasitics = "rc" of signoff/preamp.toml. The command was
`signoff run signoff/aux_only.toml --only drc,lvs,pex -v` on the layout of commit a999ac9.

| Check | Result |
|---|---|
| drc (kit's KLayout deck) | no violation |
| lvs | 67 devices and 11 ports match |
| pex, rc | 732.05 fF of wiring (aux_amp.wiring_fF), 746 resistors |
| layout/checks/kit_rules.py | PASS |

The script was also built and checked (drc, lvs and kit rules) with a scratch copy of the sizes file
holding a smaller set: pair 30u/1u with 3 fingers, filter_res l of 40u, filter_cap 10u, int_cap 50u and
smaller integrator devices. That cell came out at 138.0 um x 55.0 um.

The wiring figure includes the wiring inside both chopper instances, since the extraction is flat. Read
from the extracted netlist, FP has 26.1 fF of wiring capacitance to VSS and FN 19.5 fF, and FP to FN
8.7 fF. FP's share is larger because of its longer path to Mod2.
