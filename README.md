# Risotron

Risotron is a Python sizing tool for low-noise chopper preamplifiers on IHP SG13G2. It is proved on one
block, an audio and bridge-sensor preamplifier of the delay-time, negative-R kind, which is drawn here
down to a layout that is clean in DRC and LVS and re-simulated after extraction.

The first central cell, the main amplifier `main_amp`, is built and sized by the tool: its xschem schematic
and symbol, its sizes written by `risotron size` (design/sizes.toml, with the noise budget in
design/main_amp_budget.md), a klayout.db layout with the npn pair in a common-centroid row inside a guard
ring, and the loop and noise benches that judge it at three corners after extraction. doc/sizing.md
explains the tool and doc/main_amp.md the amplifier. The rest of the preamplifier is listed in
signoff/pending.

## Set-up and use

On a machine with the tools below, two commands do all the work:

```
make        # risotron size, then netlists, testbench decks and GDS into build/
make test   # installs pytest, patch and rsync where missing, then pytest, the own layout checks and signoff run
```

`make sizes` runs the sizing tool alone: `python -m risotron size` characterises the kit's devices in
ngspice, sizes main_amp, checks its predictions against ngspice and writes design/sizes.toml and
design/main_amp_budget.md, or writes nothing and says why. `make test` installs pytest into the
interpreter that has the klayout module (`$PYTHON_EXE`, else python3) when it is missing, and patch and
rsync through apt when they are missing. `.ci/run` installs the same packages and then calls `make test`.
The tool itself needs only the Python standard library. Its searches run over discrete sizes, so no
optimiser package is used yet.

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
| risotron/ | the sizing tool: specification reader, relations, device characterisation, sizing and confirmation, netlister, ngspice runner, hand estimates |
| design/ | sizes.toml and main_amp_budget.md, written by `risotron size`; the netlister and the layout generators read sizes.toml |
| xschem/ | schematics, symbols and testbenches |
| layout/ | primitives, cell generators and the own layout checks |
| signoff/ | preamp.toml, the locked limits copy and the pending list |
| doc/ | design notes and the review table |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
