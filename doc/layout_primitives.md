# Layout primitives

Every MOS, rppd and cap_cmim in the project is drawn by our own klayout.db code in layout/primitives/. Only
the npn13G2 is placed from the kit's SG13_dev PCell. Each primitive returns its cell and a table of
terminal shapes (metal and box, in um), and its bounding box has its lower-left corner at the origin.
Every coordinate lies on the 5 nm grid, with a 1 nm database unit.

## MOS

The thick-oxide devices have their fingers side by side along x, with source and drain strips alternating
and a column of contacts on every strip. Sources are joined by a Metal1 bar below the device, drains by a
Metal2 bar above it, and the gates by a poly bar contacted to a Metal1 bar. The body tie runs below the
source bar. A PMOS always carries its NWell tie, and an NMOS gets a substrate tie when asked.

| Terminal | Layer | Where |
|---|---|---|
| G | Metal1 | bar over the poly gate bar, 0.34 um tall |
| S | Metal1 | bar below the fingers |
| D | Metal2 | bar above the fingers |
| B | Metal1 | over the tie strip |

Ties are plain Activ under ThickGateOx (with pSD for a substrate tie) and draw neither nBuLay nor the
Substrate marker. Magic then reads them as well and substrate contacts rather than as the kit's ntap1 and
ptap1, and the 1 um ntap width of NBL.a does not apply. A finger must be a multiple of 10 nm and at least
0.3 um wide, because the kit's rules leave no room for contacts otherwise.

## rppd

Each segment is a vertical poly stripe whose body (PolyRes and SalBlock) is exactly l/segments long, so
that Magic and the kit's deck read the drawn length. The contacted heads sit 0.2 um beyond each end, and
neighbouring segments are joined at alternate ends by Metal1. LVS merges the series segments into one rppd
of length l.

## cap_cmim

The MIM lies between a Metal5 bottom plate (0.6 um around it) and a TopMetal1 top plate reached through a
Vmim array. With a stack metal given, both plates are brought down beside the capacitor to 2.2 um pads.
Rule MIM.g limits one device to 5625 um2, so a larger capacitance is several devices in parallel (the two
halves of main_amp's CS, for example). In the schematic the top plate comes first.

## npn rows

npn.py places the kit's npn13G2 PCell and draws our guard ring around a row of them (contacted p+ Activ
under Metal1, 0.6 um wide). npn_geometry.py holds, without klayout, the PCell's terminal boxes for Nx = 1
and the widths and offsets of the tracks, straps and drops that main_amp and neg_r draw around the row. It
also gives main_amp's row order for `[main_amp.pair] n` and the track each base and collector takes on
either half of that row.
The cell scripts stop if the PCell differs from those boxes, because layout/cells/npn_wiring.py estimates
the wiring resistance from the same numbers.

## Routing

route.py draws rectangles and Manhattan wires, via stacks between any two metals (pads grow to each metal's
minimum width and area), port labels (metal, pin shape and text as the kit's LVS and Magic read them) and
placements that return the terminals in the parent's coordinates. The count of cuts that fit in a box is
tech.cut_count, which the wiring estimate uses as well.
