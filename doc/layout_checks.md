# Layout checks

The input pair of the preamplifier and its dummies are npn13G2 devices, and their substrate must be held at VSS by a guard ring of our own. The kit's DRC and LVS decks don't check that ring, so we check it with `layout/checks/guard_ring.py`. We also measure two kit rules ourselves in `layout/checks/kit_rules.py`, latch-up rule LU.b and the wide-line spacing rules. The kit's deck checks both as well, but our scripts are an independent measurement, and where they disagree the reason is given below.

Both scripts read one cell of a GDS file, flatten it and look up every layer by its name in the kit's layer map (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`). `PDK_ROOT` defaults to `/opt/pdk`. Note that the scripts don't read `$PDK`, which is set to another kit on our machines. The kit is chosen with `--kit` instead, and `ihp-sg13g2` is the only value accepted.

## Running the checks

```
$PYTHON_EXE layout/checks/guard_ring.py build/gds/preamp.gds preamp
$PYTHON_EXE layout/checks/guard_ring.py build/gds/preamp.gds preamp --net VSS
$PYTHON_EXE layout/checks/kit_rules.py build/gds/preamp.gds preamp
```

`make check-ring` runs the ring check on main_amp and on neg_r, whose pair has a ring of its own.

Each finding is printed on a line of its own, with its place as a box in um (left, bottom; right, top). The last line is `ring check: PASS` or `kit rules: PASS`, or the same prefix with `FAIL (reason)`.

| Exit code | Meaning |
| --- | --- |
| 0 | clean |
| 1 | at least one finding |
| 2 | the check could not run (missing or unreadable file, missing cell, a layer that is not in the kit's layer map, a kit other than ihp-sg13g2, a cell without npn for the ring check, or a crash) |

An exit code of 2 is a failure like any other. A check that can't run never passes.

## Guard ring

Every EmWind (33/0) shape in the cell is taken as an npn13G2 emitter, and a cell without one is an error. The check looks for a ring of p+ active, which is Activ covered by pSD, not covered by nSD and outside NWell. The ring must have one hole that holds every emitter. A ring whose hole holds only part of the devices does not count, so a pair in two separate rings fails. The PCell draws its own p+ ring about 1.8 um from its N+ area. Shapes inside cells whose name begins with `npn13G2` are left out when the ring is looked for, so the PCell's own ring never counts, even if a single device is contacted and tied on it.

For a ring found this way, the following must hold:

- Metal1 over the ring, meaning the p+ ring and Metal1 together, must also form a closed ring around every emitter.
- Every point of the p+ ring must lie within 2 um of a Cont over the ring.
- The Metal1 over the ring must be on the net given by `--net` (VSS by default).

The net is found with KLayout's LayoutToNetlist over the metal stack only, from Metal1 through TopMetal2 and their vias. Active and substrate are not part of it, so a ring that reaches VSS only through the substrate fails. Metal resistor marks (datatype 29) cut the metal as they do in the kit's LVS. A label names a net when it is a text on the pin or text layer of a metal and lies on that metal's drawing.

| Metal | Drawing | Label layers |
| --- | --- | --- |
| Metal1 | 8/0 | 8/2, 8/25 |
| Metal2 | 10/0 | 10/2, 10/25 |
| Metal3 | 30/0 | 30/2, 30/25 |
| Metal4 | 50/0 | 50/2, 50/25 |
| Metal5 | 67/0 | 67/2, 67/25 |
| TopMetal1 | 126/0 | 126/2, 126/25 |
| TopMetal2 | 134/0 | 134/2, 134/25 |

The texts on TEXT (63/0) that the PCell writes (C, B, E) do not name nets. If several rings qualify, the check passes when one of them meets every condition, so an open inner ring inside a good outer ring is fine.

## Kit rules

| Rule | Layer | Condition | Limit |
| --- | --- | --- | --- |
| LU.b | N+ active in PWell | every part within reach of a contacted substrate tie | 20 um |
| M1.e | Metal1 | beside a line wider than 0.3 um, parallel run over 1.0 um | space 0.22 um |
| M1.f | Metal1 | beside a line wider than 10 um, parallel run over 10 um | space 0.60 um |
| M2.e to M5.e | Metal2 to Metal5 | beside a line wider than 0.39 um, parallel run over 1.0 um | space 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | beside a line wider than 10 um, parallel run over 10 um | space 0.60 um |
| TM2.bR | TopMetal2 outside IND | beside a line wider than 5 um, parallel run over 50 um | space 5.0 um |

The layer definitions follow the rule manual (SG13G2 layout rules, section 4.2). PWell is NOT (NWell OR PWell:block) OR PWell:drawing, and nSD is NOT (pSD OR nSD:block) OR nSD:drawing. N+ active is Activ AND nSD, and a substrate tie is Activ AND pSD inside PWell. We count a tie only if at least one Cont lies on it. Distance is Euclidean, and the reach is drawn as a polygon inscribed in the 20 um circle, so it falls short by about 1 nm at most.

A wide line is the part of the metal left after sizing it down by half the width limit and back up. A line exactly at the limit (0.3 um on Metal1) is therefore not wide. The space is measured from every metal edge to the wide part with a projection limit on the run. Near the run limit the measurement is good to 2 nm, which is finer than the kit's 5 nm grid.

### Differences from the manual and the kit deck

- The manual names the Metal2 to Metal5 rules Mn.e and Mn.f, and the deck reports them as M2.e to M5.e and M2.f to M5.f. We use the deck's names.
- TM2.bR is a recommended rule in the manual and is not checked within IND regions. We treat it as a hard rule and leave out the IND area in the same way.
- LU.b in the manual applies to N+ active inside PWell. Because PWell excludes PWell:block, N+ under PWell:block is not checked, even though it lies outside NWell.
- The manual's tie has no contact in its definition, and the deck does not ask for one. We do. The tie's own extension beyond its Cont (LU.d1, 6 um) is not measured here.
- The deck flags an N+ shape under LU.b only if none of it is within reach. It grows the ties in 0.5 um octagon steps. We flag every part beyond 20 um. On our test layout with a 1 um N+ square whose far edge was 20.5 um from the tie, the deck reported nothing and we report the far strip.
- The deck's M1.e runs a shielded separation check between Metal1 and its own wide part, where the edges of the two coincide. On our test layouts it reported a 0.21 um gap between a 0.2 um line and a 0.5 um line, but not the same gap between two 0.5 um lines. We shrink the wide part by 1 dbu before the check to avoid this, and add the 1 dbu back to the space.

## Tests

The tests build their layouts at run time. `tests/cases/ring_layouts.py` and `tests/cases/kit_rule_layouts.py` draw them with klayout.db, using a stand-in cell named npn13G2 (EmWind and its own p+ ring). `tests/cases/npn_ring_pcell.py` places the kit's real npn13G2 PCell and runs inside `klayout -zz` with `KLAYOUT_PATH` pointing at the kit. Each kit-rule case sits just inside or just past one limit, for example a Metal1 pair of 0.5 um lines at 0.21 um and at 0.22 um.

```
$PYTHON_EXE -m pip install pytest
$PYTHON_EXE -m pytest tests/test_guard_ring.py tests/test_kit_rules.py -q
```

The run takes about 20 seconds on one core.
