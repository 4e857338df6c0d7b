# Risotron

Risotron is a Python sizing tool for low-noise chopper preamplifiers on IHP SG13G2. It is proved on one
block, an audio and bridge-sensor preamplifier of the delay-time, negative-R kind, which is drawn here
down to a layout that is clean in DRC and LVS and re-simulated after extraction.

The top cell `preamp` is built for now as the main amplifier `main_amp` closed by the rppd feedback array
`feedback` (gain RF/R = 100), with the negative-R cell `neg_r` across the amplifier's inputs behind its
`chopper`. The top cell also holds the offset loop's two cells: `clock_gen` divides CLK into the chopping
clock m1 and the delayed m2, and `aux_amp` is the auxiliary path from Mod1 through the spike filter and Mod2
to the integrator's output VY. Both run and draw their current in every testbench. All are sized by the tool: `risotron size` writes design/sizes.toml,
with the budgets in design/main_amp_budget.md, design/preamp_budget.md and design/chopping_budget.md. Each
cell has an xschem schematic and a klayout.db layout. The ac, noise, supply and loop testbenches judge the
preamplifier, the alpha testbench the negative-R cell, and the clock and aux testbenches the two new cells,
after extraction. doc/sizing.md explains the tool, doc/main_amp.md the amplifier, doc/neg_r.md the
negative-R cell and its chopper, doc/clock_gen.md and doc/aux_amp.md the offset loop's cells, doc/preamp.md
the top cell and doc/preamp_layout.md, doc/clock_gen_layout.md and doc/aux_amp_layout.md the layouts. The
offset loop is drawn open in the top cell (VY drives nothing, because closed it carries the integrator's
noise to the input), and the bias cell is not built; signoff/pending lists them with every other open item.

## Set-up and use

On a machine with the tools below, two commands do all the work:

```
make        # risotron size, then netlists, testbench decks and GDS into build/
make test   # installs pytest, patch and rsync where missing, then pytest, the own layout checks and signoff run
```

`make sizes` runs the sizing tool alone: `python -m risotron size` characterises the kit's devices in
ngspice, sizes main_amp, the feedback array, the negative-R cell, aux_amp and clock_gen, checks its predictions
against ngspice and writes design/sizes.toml and the three budget reports, or writes nothing and says why. `make test` installs pytest into the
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
| design/ | sizes.toml, main_amp_budget.md, preamp_budget.md and chopping_budget.md, written by `risotron size`; the netlister and the layout generators read sizes.toml |
| xschem/ | schematics, symbols and testbenches; feedback.sch is typed out by feedback_sch.py, neg_r, chopper, clock_gen and aux_amp by cells_sch.py |
| layout/ | primitives, cell generators and the own layout checks |
| benches/ | the post scripts of the noise and step testbenches |
| signoff/ | preamp.toml, the locked limits copy and the pending list |
| doc/ | design notes and the review table |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
