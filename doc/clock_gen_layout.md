# clock_gen layout

clock_gen is drawn by layout/cells/clock_gen.py from our own primitives. Every size comes from
design/sizes.toml, and the unit count of the two delay chains is DELAY_UNITS of xschem/cells_sch.py. The 56
hv MOS stand in one row of columns, each a PMOS over an NMOS with the same Activ width. The NMOS ties lie on
one line at the bottom of the row and the PMOS ties on one line at its top, each under a Metal1 rail (VSS
and VDD). Every NMOS carries its own substrate tie, so LU.b holds without a separate tap row.

## Floorplan

From left to right the row holds the clock buffers and the master latch (I0, IA, I1, T1, I2, I3, T2, T3,
I4), the two delay cells (L3, I11, I9, MDA and then MDB, I10, I12, L4) and the slave side with the m1 latch
(I5, T4, I6, I7, I8, L1, L2). The drain bars of both rows face a routing channel between them. Each
terminal reaches its net's Metal4 track in the channel on a vertical line at one of three slots of its
column, over its two end strips or between them, or in the gap beside the column. Gates use Metal1 lines,
which pass under the drain bars, and drains and sources use Metal3. A transmission gate's sources take the
middle slot across both devices, so its drains meet on Metal2 in the gap. No two nets share a slot, so the
tracks are assigned by the left-edge rule alone. At the committed sizes the channel has 11 tracks.

Below the row lie the two rppd chains, each one primitive of DELAY_UNITS straight segments 0.82 um apart
with its heads up, 2.6 um below the NMOS row. Each cell's cap_cmim lies over its own chain, turned so that
its top-plate pad faces the row, and its bottom plate reaches the VSS rail on a Metal5 tab at its outer
end. In the band between the row and the chains, TOP runs on Metal2 from the gap beside the driver to the
outer head, and RISE runs on Metal3 from the driver NMOS's drain to the inner head and the top-plate pad.

## Delay cells

The A cell stands left of the gap between MDA and MDB, and the B cell is its mirror image about that gap.
The B side's columns are drawn mirrored, and so are chain B and MIM B. TOPA and TOPB, RISEA and RISEB, SN
and RN, S and R, and L3M and L4M each share one track. We compared the flattened layout with its mirror
image about the centre. Below the row every layer agrees. Within the delay columns only the gate stacks of
X and XB and the tracks of M2 and M2B differ, because those pairs are different nets that overlap along
the channel and cannot share a track. The extraction gives RISEA 20.9 fF and RISEB 21.9 fF of wiring
capacitance, a difference of 1 fF on nodes that each carry a 33 um x 33 um MIM.

## Ports

| Port | Layer | Place | Width |
|---|---|---|---|
| CLK | Metal3 | top edge, in the gap between I0 and IA | 0.6 um |
| M1 | Metal3 | top edge, between the two L1 columns | 0.6 um |
| M1B | Metal3 | top edge, between the two L2 columns | 0.6 um |
| M2B | Metal3 | top edge, between the two L3 columns | 0.6 um |
| M2 | Metal3 | top edge, between the two L4 columns | 0.6 um |
| VDD | Metal1 | left end of the top rail | 0.5 um rail |
| VSS | Metal1 | left end of the bottom rail | 0.5 um rail |

The channel tracks of the port nets are 0.6 um wide Metal4 as well, because M1, M1B, M2 and M2B drive the
choppers' switch gates.

## Results

At the committed sizes the cell is 73.46 um x 73.44 um, or 5394.9 um2. The row is 21.6 um tall and the
chains, 49.2 um tall, set the rest of the height. The figures below were made at commit 0d494af with a
local configuration that lists only clock_gen, as in signoff/preamp.toml but without benches, faults and
own rows.

| Check | Command | Result |
|---|---|---|
| DRC, LVS, PEX | `signoff run signoff/clock.toml --only drc,lvs,pex` | no DRC violation, 90 devices and 7 ports match, 411.6 fF and 752 resistors of wiring |
| LU.b and wide spacing | `$PYTHON_EXE layout/checks/kit_rules.py build/gds/clock_gen.gds clock_gen` | PASS |

The script was also built and checked (DRC, LVS and the kit-rule check) with two other sets of sizes in
scratch copies of design/sizes.toml, each with its own netlist.

| Set | Logic n/p | Latch n/p | Driver n/p | Detector n/p | Unit l | MIM | Box |
|---|---|---|---|---|---|---|---|
| small | 0.5u/1u | 2u/2u | 1u/2u | 0.5u/1u, l 4u | 20u | 20u x 20u | 73.46 um x 44.82 um |
| large | 1.5u/3u | 6u/8u | 3u/6u | 0.6u/1.2u, l 6u | 60u | 50u x 50u | 103.4 um x 91.44 um |
