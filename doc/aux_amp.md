# aux_amp

aux_amp is the auxiliary path of the offset loop. It senses main_amp's inputs XP and XN through Mod1,
amplifies the chopped error in a transconductance stage, shapes the clock spikes in a first-order filter at
300 kHz, demodulates with Mod2 on the delayed clock m2 and integrates the result on CFa into VY, which will
drive main_amp's nulling input (lead paper, section 2). The cell is judged here with its choppers held, and
the loop is closed around main_amp in the top cell later, as signoff/pending says.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | the error to null, XP and XN in the top cell |
| REF | input | the loads' and the filter's reference, VDD/2 |
| IBA | bias | PMOS bias line; 1 uA is drawn out of it (the bench's source, later the bias cell) |
| VY | output | the integrator's output, single-ended |
| M1, M1B, M2, M2B | input | the chopping clocks from clock_gen |
| VDD, VSS | supply | 3.0 V to 3.6 V |

## Operation

Mod1 and Mod2 are two instances of the chopper cell that the negative-R cell uses. The stage is the
current-mirror OTA of the second reference (section IV): a PMOS pair M1A and M1B with its bodies on its
tail node, NMOS diode loads M3A and M3B mirrored one to one by M5A and M5B into the outputs FP and FN, and
PMOS sources M7A and M7B that match the mirrored current. The reference closes its outputs with common-mode
feedback. Here each output instead has a chain of 20 rppd units (490 kOhm at tt) to REF, which sets the
common mode and is also the filter's resistor, so no feedback loop is needed. A current mismatch between
M5 and M7 moves FP and FN by about 25 mV per 50 nA, which Mod2 chops away. Two MIMs across FP and FN, one
each way round, make the filter's capacitor. The integrator is a five-transistor OTA with a PMOS pair
(bodies on its tail) on about 10 nA, with CFa from VY to VSS. Its output is single-ended, and the top cell
will tie main_amp's VYN to REF, so the nulling pair sees VY - REF.

The pair runs at 1.5 uA a side from a 3 uA tail, and the whole cell takes about 7 uA from VDD with its
bias line. The pair's length is Eq. 22's and its width keeps it in moderate inversion (2 Id/gm of 0.18 V),
inside the range on which the tool fitted the kit's thermal gamma, because Eq. 2 must be checked before it
is used.

## Sizing

`risotron size` takes these steps before it writes the sizes, each with ngspice on the schematic
(design/chopping_budget.md has every figure, from the run on commit e0f1ea2):

1. Eq. 22 at the slow corner. One .noise run of the stage at L1 = 2 um gives the pair's and the loads'
   flicker terms at 1 kHz, and Eq. 22 puts their least sum at L1 = 4.32 um. A sweep of L1 in steps of
   the square root of 2 finds the least simulated sum at 5.6 um, one step away, so the pair is drawn
   4.3 um long. The sum is flat there (111.8 nV at 4 um, 110.3 nV at 5.6 um).
2. Eq. 2 at 120 kHz with the pair's fitted gamma, against .noise of the stage with noiseless loads: 60.6
   against 60.8 nV at tt and 71.8 against 72.7 nV at ss_hot_low.
3. The filter's MIMs on the aux testbench at tt for a -3 dB point of 300 kHz after extraction, which is
   321 kHz on the schematic, because the layout's wiring lowered the corner by 7.0% in the sign-off run of
   commit 870f871: two of 11.2 um. About a quarter of the node's capacitance is not the MIMs but Mod2's
   60 um switches and the mirrors' drains, which is why the tool sizes the MIMs on the testbench and not
   from R and C alone.
4. The offset loop's crossover from the recovery row (finding N5). The nulling pair's full range is
   3.54 mV at the input, and the loop must bring it to 0.2 mV, so within 5 ms (less 0.5 ms for the
   integrator's return from its limit) the time constant may be 1.57 ms. The tool takes 70% of the row,
   1.04 ms, which is a crossover of 152 Hz. With the stage's gain of 7.43 at 120 kHz, the demodulation
   gain of 0.796 and the nulling gain of 0.0060, the integrator's unity-gain frequency must be 4.30 kHz,
   which two MIMs of 58.8 um give (10.4 pF).

After extraction (sign-off run on commit 175794e) the filter's corner is 297.0 kHz at tt and 251.3 to
355.7 kHz over the seven corners, and the stage's gain at 120 kHz 5.87 (ss_hot_low_bcs) to 9.43. The
filter's band over the corners is 236 to 390 kHz, from 10% on the rppd sheet, 10% on the MIM and
5% on the node's other capacitance. The stage's gain at 120 kHz must stay at 4.95 or more, the gain at
which the loop's time constant reaches the 1.57 ms that the recovery row allows. The rows are aux_filter
(237 to 389 kHz) and aux_gain (at least 5.0).

## Noise line

The stage's white noise reaches 1 kHz through the offset loop weighted by the crossover over 1 kHz. Each
corner's crossover scales the typical 152 Hz by that corner's stage gain, integrator and demodulation
gain. On the schematic (same run) the line is:

| Corner | Crossover | Stage noise at 120 kHz | Line at 1 kHz, raw |
|---|---|---|---|
| tt | 153 Hz | 62.9 nV | 9.6 nV |
| ss_hot_low | 95 Hz | 75.2 nV | 7.1 nV |
| ff_cold_high | 274 Hz | 49.6 nV | 13.6 nV |

The plan's line for the auxiliary stage is 2.0 nV raw. With (alpha - 1)/alpha near 0.5 at the noise row's
ideal source, 13.6 nV would take the first preamplifier's 5.17 nV at ff_cold_high to about 8.5 nV, and
7.1 nV its 6.95 nV at ss_hot_low to about 7.8 nV. The crossover cannot fall much without missing the
recovery row, and at ss_hot_low it is already too low for it (review row 54). The line must be met with
more current in the stage, a larger nulling range per volt of VY, or a loop that is fast after recovery
and slow in operation. This stands in signoff/pending as risotron:case:aux_noise_line and is settled with
the top cell.

## Known faults

The review of this cell (doc/design_review.rst, rows 52 to 56) found that the offset loop built on it
would not meet the offset row as drawn. Mod2's 60 um switches kick FP, FN, IP and IN by about 1.3 V in
common mode at every m2 edge, the integrator's offset reaches the input divided by only about 6.5, the
crossover spreads from 95 to 274 Hz over the corners, the integrator's return from its limit takes about
2 ms, and only about 58% of the nulling range is usable with a single-ended VY. None of them moves the
rows that judge the cell alone, and all are listed in signoff/pending for the offset loop in the top cell.
