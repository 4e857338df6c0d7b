# clock_gen

clock_gen turns the 240 kHz CLK into the two chopping clocks. m1 runs at 120 kHz and drives the negative-R
cell's chopper and Mod1. m2 is m1 delayed by dt and drives Mod2. The delay is what lets Mod2 cut each clock
spike in two halves of opposite sign behind the spike filter (lead paper, section 2 and Eq. 6). The lead paper
chooses dt/tau_c = 0.8 with tau_c the filter's time constant, and we keep that choice. Every gate is drawn
from our hv MOS primitives at 3.3 V, since the kit's standard cells are 1.2 V devices.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 240 kHz, 3.3 V CMOS, any duty cycle |
| M1, M1B | output | m1 and its complement, overlapping at both edges |
| M2, M2B | output | m2 and its complement, never high together |
| VDD, VSS | supply | 3.0 V to 3.6 V |

## Operation

CLK is buffered by three inverters into the clock pair C and CB of a transmission-gate master-slave
flip-flop whose D input is its own inverted output. It toggles on every rising CLK edge, so m1's duty cycle
is 50% whatever CLK's is. The flip-flop's two outputs X and XB set and reset a NAND latch that gives M1 and
M1B. A NAND latch raises its rising output before it drops the other, so both are high for a gate delay at
each edge. The negative-R cell needs this, because its pair regenerates in nanoseconds when both switch
pairs are open (review row 35).

Each edge of m1 starts one RC delay cell. A driver PMOS charges the node RISE through a chain of 16 rppd
units (48 um by 0.5 um, 392 kOhm at tt) into a MIM, and an NMOS clears the node at once when the driver's
input returns. Cell A is started by XB falling (m1 rising) and cell B by X falling (m1 falling). A
long-channel inverter (1 um by 4 um NMOS, 2 um by 4 um PMOS) detects each rising node, and an inverter
after it sets or resets a NOR latch that gives M2 and M2B. Both edges of m2 are thus timed by the same
kind of event, a node rising through the same threshold, so m2's duty cycle holds at 50% to within the
two cells' match (finding 8). The NOR latch drops one output before it raises the other, so M2 and M2B
are never high together. Mod2 works in the voltage domain in front of the integrator, and an overlap there
would short the spike filter's two outputs at every edge, which is why m2 differs from m1 here.

The delay chains use the same rppd unit as the spike filter in aux_amp, and both capacitors are MIMs, so
dt/tau_c follows the sheet resistance and the MIM's area capacitance over process. Only the detector's
threshold and the gate delays move it. The detector switches at 0.448 of the supply at tt, and dt
reads 41 ns more than R C ln(1/(1 - 0.448)), which is the detector's, the inverter's and the NOR latch's
delay less the m1 latch's.

## Sizing

`risotron size` fixes the gates and sizes the delay MIM on the clock testbench at tt for dt/tau_c = 0.8
after extraction, with tau_c read from aux_amp's spike filter in the same deck. The layout's wiring lowers
the filter's corner by 7.0% and lengthens dt by 2.2% at tt (extracted against schematic in the sign-off run
of commit 870f871), so the schematic is sized for 0.838 and the filter for 321 kHz. It then derives each row's bound
(design/chopping_budget.md) and stops if signoff/preamp.toml holds a looser row.

| Row | Bound | Derivation |
|---|---|---|
| clock_delay_ratio | 0.6 to 1.0 | Eq. 5 gives 5 nV without delay (0.01 fF of clock coupling into 666 Ohm), so any delay keeps the residual within its 5 uV share and the band is the widest allowed |
| clock_duty_m2 | within 0.099% | 2 epsilon Vos_aux / (1 - 4 dt/T) within 10 uV, with Vos_aux = 4 mV (3 sigma, finding 5) |
| clock_duty_m1 | within 0.070% | a duty error of m1 leaves epsilon times the chopped negative-R ripple at DC; 3 sigma of that ripple is 14.1 mV at the input (review row 34), so 10 uV needs 0.071% |

The checks that run before the sizes are written, on the schematic at tt, are below (run of
`risotron size` on commit e0f1ea2).

| Relation | Predicted | Testbench | Error |
|---|---|---|---|
| RC cell to half the supply, R C ln 2 | 444 ns | 475 ns | -6.6% |
| dt/tau_c on the schematic for 0.8 after extraction | 0.838 | 0.845 | -0.8% |
| Eq. 5, 100 fF planted on one input of Mod1, both clocks switching together | 52.6 uV | 50.2 uV | +4.8% |

The RC prediction leaves out the driver's on-resistance and the detector's gate and the wiring on RISE,
which is about 4% of the MIM. For the Eq. 5 deck the clock phases switch together and each input carries
30 pF, so that the spike lasts much longer than a clock edge, as Eq. 5 assumes. With m1's overlapping
phases the same planted 100 fF left 2 uV, because the injection falls in the overlap, where all four
switches short Mod1's inputs. Eq. 6 gives ln(2) tau_c = 368 ns for the record. The plan's ln(2) R Cin from
extracted capacitances is not computed yet (signoff/pending).

## Figures

On the schematic at the three specification corners, CLK at 40, 50 and 60% (the same run of
`risotron size`). The schematic reads high by design, since the wiring lowers dt/tau_c by about 4.5%:

| Corner | dt | tau_c | dt/tau_c | m1 duty error | m2 duty error | Current |
|---|---|---|---|---|---|---|
| tt | 421.7 ns | 499.2 ns | 0.845 | +0.0056% | -0.0093% | 2.78 uA |
| ss_hot_low | 524.0 ns | 592.5 ns | 0.884 | +0.0075% | -0.0132% | 2.40 uA |
| ff_cold_high | 331.4 ns | 415.0 ns | 0.799 | +0.0044% | -0.0066% | 3.28 uA |

CLK's duty cycle moves none of these figures in the fourth digit. The current is the cell's alone,
averaged over two m1 periods (four CLK periods), with the three choppers that it will drive as its load.
The testbench's transient is 27.7 us and measures after the first m1 period. Up to commit 93fe8c6 it was
36 us and measured after the first two; on the schematic at the three corners and the three duty cycles
the two gave the same figures within 0.0001 in dt_tau, 0.00007% in the duty errors and 0.0004 uA in the
current (`signoff sim signoff/preamp.toml clock --schematic`, before and after).

The sign-off rows run at the three specification corners only, because the clock testbench is the
longest transient per corner. clock_delay_ratio runs with CLK at
50% only, since both delay cells start from m1, whose duty the two duty rows hold at 40 and 60%. The four crossings were run once outside CI with CLK at 50% on the
schematic (build/benches/clock.sp of commit e0f1ea2, run through risotron.spice.run by a scratch driver that
is not part of the project):

| Crossing | dt | tau_c | dt/tau_c | m1 duty error | m2 duty error | Current |
|---|---|---|---|---|---|---|
| ss_cold_low | 511.5 ns | 580.8 ns | 0.881 | +0.0057% | -0.0104% | 2.37 uA |
| ff_hot_low | 352.7 ns | 423.8 ns | 0.832 | +0.0065% | -0.0103% | 2.30 uA |
| ss_hot_low_bcs | 359.1 ns | 420.2 ns | 0.855 | +0.0075% | -0.0129% | 2.01 uA |
| ff_cold_high_wcs | 484.9 ns | 585.2 ns | 0.829 | +0.0044% | -0.0067% | 4.07 uA |

Every crossing holds the three rows. The current reaches 4.07 uA at 3.6 V and -40 C, where the supply row
does not apply.

After extraction, in `signoff run signoff/preamp.toml` on commit 175794e:

| Corner | dt | tau_c | dt/tau_c | m1 duty error | m2 duty error | Current |
|---|---|---|---|---|---|---|
| tt | 430.9 ns | 535.8 ns | 0.804 | +0.0051% | -0.0124% | 2.97 uA |
| ss_hot_low | 535.8 ns | 633.4 ns | 0.846 | +0.0068% | -0.0174% | 2.57 uA |
| ff_cold_high | 338.5 ns | 447.4 ns | 0.756 | +0.0040% | -0.0087% | 3.49 uA |

The duty errors read the same with CLK at 40, 50 and 60%. Each clock run took about 230 CPU seconds after
extraction.

## Test bugs

The fault clock_ratio_test (tests/faults/clock_ratio_test.patch) cuts both delay MIMs to a quarter and must
fail clock_delay_ratio. In the same sign-off run it read 0.240 to 0.261.
