# neg_r and chopper

The negative-R cell sits across main_amp's inputs XP and XN, behind its own chopper. It cancels part of the
conductance that the feedback array presents there, so the amplifiers' noise reaches the input attenuated by
((alpha - 1)/alpha)^2 (lead paper, section 3, Eq. 8 and 9). Alpha is the ratio of the cell's resistance,
less the two closed switches of its chopper, to the array's: alpha = (abs(RN) - 2 Ron) / (2 ((R + rsrc) || RF)).
Below 1 the preamplifier's feedback turns positive and the loop latches, so alpha must stay at 1.15 or more at
every corner, in both chopper states, with 175 Ohm of source resistance per leg and at every mismatch sample.

## neg_r

Q1 and Q2 are a cross-coupled npn13G2 pair. Each collector is fed by an hv PMOS source (MPA, MPB) and drives
the other's base, and each emitter reaches the common tail node T through an rppd resistor (RE1, RE2). The
hv NMOS tail MT takes twice the collector current. Its gate line NB is main_amp's IBP diode, so the cell's
current is PTAT like the input pair's, and a bias leg (MNL into the PMOS diode MPD) sets the collector
sources from the same line. Two dummies with every terminal on VSS stand at the ends of the pair, and the
pair has its own closed p+ guard ring tied to VSS. The cell's differential resistance is -(RS + 2/gm), with
RS = RE1 + RE2.

| Port | Description |
|---|---|
| A, B | collectors, the cell's two terminals (RA and RB in the preamp) |
| NB | gate line of the PTAT tail bias (IBP in the preamp) |
| VDD, VSS | supply; VSS is the substrate and the ring |

Every tail finger (2 um by 4 um) carries 2.5 uA at 27 C, one finger feeds the two-finger PMOS diode, and so
every collector-source finger (2 um by 8 um) carries 1.25 uA. A tail of n fingers matches two sources of n
fingers each. The common-mode difference between the sources and the tail flows into the feedback array,
which holds the common mode at REF through about 250 Ohm, so a microampere moves XP and XN by a quarter of a
millivolt and leaves OUT alone.

The chopper's switches are all off for an instant at one clock edge, because CLKB comes from CLK through an
inverter. With its ports open the cell regenerates within a fraction of a nanosecond and swings A and B
towards the rails. In the extracted supply testbench that stopped the transient at ff_hot_low and
ss_cold_low on a time step of 1e-20 s. A hold capacitor of 1 pF across A and B (CH1 and CH2, two MIMs of
18 um by 18 um, one each way round so that both ports see the same plate parasitics) slows the regeneration
to C abs(RN), about 2 ns. At 140 kHz, the loop's crossover, it is above 1 MOhm against the array's 1 kOhm.
The clock generator should still give this chopper clocks that overlap rather than leave a gap.

The collector-emitter voltage of Q1 and Q2 is their Vbe plus the small differential voltage, about 0.70 V
at 85 C and 0.82 V at -40 C, well below the 1.5 V of the specification's cascode rule.

## chopper

Four hv NMOS switches, M1 (A to P) and M2 (B to N) on CK, M3 (A to N) and M4 (B to P) on CKB. The cell's
resistance is the same in both states, because it is symmetric, while its offset current and the flicker
noise of its devices change sign with the state and move to the chopping frequency. The switches sit at
mid-supply, where an hv NMOS at 3.0 V and 85 C keeps little overdrive (about 640 Ohm for 10 um), so they are
wide. The same cell will be placed twice more in the auxiliary path.

| Port | Description |
|---|---|
| A, B | cell side |
| P, N | line side (XP and XN in the preamp) |
| CK, CKB | m1 and its complement; CLK and CLKB in the preamp until the clock generator is placed |
| VSS | body of the switches |

## Sizing

`risotron size` characterises, at every corner that sign-off runs (the specification's three and the four
crossings of signoff/preamp.toml), the bare pair's share of abs(RN) at two PTAT currents (2/gm with the
pair's parasitic resistances, about 2.0 kOhm at 28.75 uA), the pair's loop noise as a resistance (its two
collector shot noises and its base and emitter resistances, about 1.3 to 1.4 kOhm), the on-resistance of a
switch, the noise current of one collector-source finger, and the rppd of RE. It then takes, on the finger
grid and on a 0.1 um grid of RE lengths from 1 um, the design of least input noise at ss_hot_low under three
rules:

- The cell's supply current stays within its share of 62 uA at 27 C (74 uA at 85 C, doc/preamp.md).
- Both closed switches take at most 10% of abs(RN) at every corner.
- Alpha stays at 1.20 or more at every corner with rsrc = 175 Ohm and the bias current 10% high. The bench's
  PTAT current is ideal, the bias cell's will not be, and a high current lowers abs(RN). The 0.05 over the
  limit is left to mismatch and extraction.

More current lowers 2/gm and with it alpha, which attenuates the amplifiers more, so the search ends at the
current share. RE stays at its shortest, half a square, because RS adds noise and raises alpha. Half a
square keeps the body of RE above three quarters of its resistance, and shorter ones made the operating
point of the loop testbench fail to converge at tt. The result (design/preamp_budget.md) is 23 fingers
(28.75 uA a side at 27 C, 60 uA in all with the bias leg), RE 2 um by 1 um (164 Ohm at tt) and switches of
12 fingers of 5 um by 0.45 um.

| Corner | RS | 2/gm of the pair | 2 Ron | alpha, rsrc 0 | alpha, rsrc 175 | alpha, rsrc 175, bias 10% high |
|---|---|---|---|---|---|---|
| tt | 328 Ohm | 1924 Ohm | 121 Ohm | 2.164 | 1.606 | 1.480 |
| ss_hot_low | 354 Ohm | 1964 Ohm | 214 Ohm | 1.941 | 1.475 | 1.356 |
| ff_cold_high | 305 Ohm | 1884 Ohm | 69 Ohm | 2.381 | 1.721 | 1.586 |

The tool checks abs(RN) - 2 Ron against an AC run of neg_r through its chopper at tt, ss_hot_low and
ff_cold_high (within 0.5%), the attenuation of Eq. 8 against the main_amp generators of the preamp's noise
testbench with and without the cell (0.29 against 0.29 at tt, 0.235 against 0.256 at ss_hot_low), and the
cell's white noise against its own generators (2.66 against 2.68 nV at tt, 3.42 against 3.45 nV at
ss_hot_low). Each must agree within 10%. These figures are from `risotron size` on commit f21c0eb (design/preamp_budget.md).

## Noise

With the cell in, the input noise at 1 kHz is

    vn^2 = 8kT R (1 + R/RF) + ((alpha - 1)/alpha)^2 vn_main^2 + vn_cell^2 + 2 R^2 i_source^2

where vn_main is the raw main path and the cell's term is 4kT (RS + r_pair + 2 Ron) (1 + R/RF)^2 / alpha^2,
with r_pair the pair's loop noise resistance. The collector sources reach the input as R i each. Only white
noise counts for the cell, because its chopper moves the flicker noise of all its devices to the odd
harmonics of 120 kHz. The static `.noise` of the testbench does not know that, so benches/noise_post.py
moves it (doc/preamp.md, Testbenches). At ss_hot_low on the schematic the chopped flicker that it removes is
about 5 nV (the PMOS sources 3.0 nV each, the pair 2.0 nV each), and what comes back from 120 kHz is a
fraction of a nanovolt.

| ss_hot_low, schematic | Input-referred |
|---|---|
| R and RF | 4.68 nV |
| main path, 7.23 nV raw, times (alpha - 1)/alpha | 3.51 nV |
| cell and switches | 3.25 nV |
| collector sources | 1.05 nV |
| total, tool | 6.77 nV |
| total, noise testbench with the post script | 6.92 nV |

Magic extracts no resistance in the wires to an npn13G2, so the extracted netlists miss the base and
emitter wiring of main_amp's pair and of this cell's pair. layout/cells/npn_wiring.py estimates it from the
drawn squares and cuts (doc/preamp_layout.md): about 22.9 Ohm in main_amp's input loop (half of each base
track and the emitter bus) and 22.9 Ohm in the cell's loop (both cross-coupling nets and both emitter
leads). The tool adds its noise to the budget (design/preamp_budget.md): 0.33 nV from main_amp's wiring
after the cell's attenuation and 0.35 nV from the cell's at ss_hot_low, 0.48 nV together. The estimate was
checked once by putting those resistors in series with the six devices of the extracted preamp from the
sign-off run on the layouts of commit 8dbdc62 (before the hold capacitor) and running its noise
testbench at ss_hot_low through the post script:
vn_1k went from 6.943 to 6.963 nV, which is 0.53 nV added in power against the 0.48 nV estimated. That run
was made outside CI and is not repeated by it. Note that the inserted nets of the cell's devices must keep
the xnr_ prefix, or the post script no longer knows those devices as chopped.

## Testbench and rows

xschem/tb_alpha.sch places neg_r, chopper and the feedback array as main_amp's inputs see them, with OUT and
REF at VDD/2 and rsrc in each input leg. A 1 A AC test current into XP splits between the cell (sensed by a
zero-volt source) and the array, which gives abs(RN) - 2 Ron, the array's 2 ((R + rsrc) || RF) and alpha.
The testbench runs with CK high and then with CKB high and prints every figure for each state, together
with the collector-emitter voltage of Q1 and Q2. A bench diode like main_amp's turns the PTAT 5 uA into NB.

| Row | Figure | Limit | Conditions |
|---|---|---|---|
| alpha_corners | alpha.alpha | at least 1.15 | every corner, rsrc 0 and 175 Ohm, both states |
| alpha_mismatch | alpha.alpha | at least 1.15, every sample | 40 mismatch samples at tt, rsrc 175 Ohm |
| vce_neg_r_q1, vce_neg_r_q2 | alpha.vce_q1, vce_q2 | 0.4 V to 1.5 V | every corner |

The rows are the project's own, named alpha_* and vce_* as the locked pending list allows.
