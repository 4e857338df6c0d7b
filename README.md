# Risotron

Risotron is a Python sizing tool for low-noise chopper preamplifiers on IHP SG13G2. It is proved on one
block, an audio and bridge-sensor preamplifier of the delay-time, negative-R kind, which is drawn here
down to a layout that is clean in DRC and LVS and re-simulated after extraction.

The first central cell, the main amplifier `main_amp`, is built: its xschem schematic and symbol, its first
sizes (doc/main_amp.md), a klayout.db layout with the npn pair in a common-centroid row inside a guard ring,
and the loop bench that judges its phase margin at three corners after extraction. The rest of the
preamplifier is listed in signoff/pending.

## Set-up and use

On a machine with the tools below, two commands do all the work:

```
make        # netlists, testbench decks and GDS into build/
make test   # pytest, the own layout checks, then signoff run signoff/preamp.toml
```

`.ci/run` installs the packages that these commands use (make, patch, rsync and pytest) and then calls
`make test`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: the kit's DRC and LVS, Magic RC extraction, the benches on the extracted netlists at the corners, and the planted faults |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | schematics and testbenches, netlisted by `risotron.netlist` |
| KLayout | the layout generators (`klayout -zz`) and the own layout checks |
| Magic, Netgen | extraction and LVS, called by signoff |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |

`signoff` is installed on the machine and is not part of this repository. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

## Repository

| Folder | Contents |
|---|---|
| risotron/ | the sizing tool: size file checks, netlister, ngspice runner, hand estimates |
| design/ | sizes.toml, read by the netlister and the layout generators |
| xschem/ | schematics, symbols and testbenches |
| layout/ | primitives, cell generators and the own layout checks |
| signoff/ | preamp.toml, the locked limits copy and the pending list |
| doc/ | design notes and the review table |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
