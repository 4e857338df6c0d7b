# preamp

preamp is the top cell. For now it holds main_amp closed by the rppd feedback array as an inverting
difference amplifier, so OUT - REF = (RF/R) (INP - INN) with RF/R = 100. The negative-R cell, the
choppers, the auxiliary path, the clock generator and the bias cell are placed in later steps, and
signoff/pending lists each of them.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, common mode at REF, up to 175 Ohm source resistance per leg |
| OUT | output | OUT - REF = 100 (INP - INN) from an ideal source |
| REF | input | output reference and input common mode, VDD/2 in every testbench |
| CLK | input | 240 kHz clock; drives nothing until the choppers are placed |
| VDD, VSS | supply | 3.0 V to 3.6 V; VSS is also the substrate |
| IBP | input | temporary: 5 uA PTAT bias for main_amp's tail, until the bias cell is placed |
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
| xschem/tb_loop.sch | AC | pm (main_amp follower), pm_closed and pm_split (preamp) |

Every testbench loads OUT with 10 pF and 100 kOhm to REF, feeds IBP with a PTAT 5 uA and IBF with 5 uA, both
from VDD, and puts rsrc (0 by default) in each input leg. The source resistors and the load are noiseless in
the noise testbench.

The preamp's loop closes inside the cell, where no series probe can be inserted. pm_closed is therefore
taken from two AC runs of the cell with probes at XP, XN and OUT: the input run gives the amplifier's gain
under its real loads, v(OUT) / v(XP - XN), and a run with a test current into OUT gives the feedback ratio,
-v(XP - XN) / v(OUT), because only OUT drives the network then. Their product is the loop gain. The same deck
also joins main_amp and the feedback array itself and breaks that loop at OUT with a Tian probe (pm_split).
The two agree within 0.01 degrees on the schematic.
