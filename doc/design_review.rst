Design review
=============

Rows 1 to 10 are the findings of the design review held on the plan before design work, rows 11 to 13 the
cases of a second review of the plan, and rows 14 to 16 faults found while building main_amp. Rows N1 to N5
are the findings of the review of the revised noise budget, rows 17 to 20 faults found while the tool sized
main_amp, rows 21 to 24 those of the review of the resized main_amp, row 25 a fault found in its last
check, rows 26 to 31 those found while closing the first preamplifier and in the review of it, rows 32
to 43 those found while adding the negative-R cell and in the review of it, and rows 44 to 51 those found
while building the auxiliary path and the clock generator, and rows 52 to 56 from the review of them, made by a reviewer who had no part in the two cells. Rows 57 to 63 were found while placing clock_gen and aux_amp in the top cell, and rows 64 to 72 come from the review of that change by a reviewer who had no part in it. Rows 73 to 77 were found while running that top cell through sign-off. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row whose part is not built yet says so and names the part that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A negative-R cell on 12 uA cannot reach alpha near 1.25; 2/gm alone is about 12 kOhm against a
       1.24 kOhm target, so the amplifiers' noise is not attenuated.
     - high
     - Cross-coupled npn13G2 pair with small rppd degeneration, PTAT-biased so that 2/gm tracks rppd;
       alpha about 2 is a tool variable, about 62 uA for the cell.
     - xschem/tb_alpha.sch after extraction (rows alpha_corners and alpha_mismatch): least alpha 1.469 at
       ss_hot_low and rsrc 175 Ohm, 1.586 over 40 samples at tt (signoff run, commit 0031016). The cell takes
       60 uA at 27 C and the block 172.6 uA at ff_hot_low and 3.3 V.
   * - 2
     - 175 Ohm of source resistance per leg pushes alpha below 1 and the amplifier latches; every bench
       used an ideal source.
     - high
     - Alpha at least 1.15 at 175 Ohm; closed-loop phase margin at rsrc 0 and 175 Ohm; a recovery row.
     - The loop bench prints pm_closed on the preamp cell at rsrc 0 and 175 Ohm (row loop_margin, signoff
       run, see row 26); recover is not built yet (startup bench).
   * - 3
     - With the probe in the preamplifier loop (feedback 1/101) a quarter CS cannot fail the phase margin.
     - high
     - The phase-margin row is measured on main_amp in unity-gain feedback with the preamplifier's load.
     - Fault comp_cap_quarter fails spec:phase_margin after extraction, 43.6 degrees at ss_hot_low_bcs
       against 72.3 clean (signoff run, commit 81c2e4e). With the resized main_amp it fails at the two hot
       crossings only, see row 21.
   * - 4
     - Static .noise counts the 1/f noise of chopped devices at 1 kHz.
     - high
     - A post script moves the flicker noise of chopped devices to the odd harmonics of 120 kHz.
     - benches/noise_post.py, run by signoff on the noise testbench, with its hand-computed tests
       (tests/test_noise_post.py). The trnoise run is not built yet (signoff/pending).
   * - 5
     - An offset bench started from one static operating point reads millivolts after 40 periods.
     - high
     - Preset the integrator to the mean of the two static points and check the drift between windows.
     - Not built yet; comes with the offset bench. See also case 11.
   * - 6
     - Removing the clock delay cannot fail the offset row (Eq. 5 gives well under 1 uV here).
     - medium
     - Keep the entry as a listed miss with the Eq. 5 figure, and add a companion fault on the clock
       generator's own dt/tau_c test.
     - The companion fault clock_ratio_test cuts the delay MIMs to a quarter and must fail row
       clock_delay_ratio on the clock testbench (signoff run on commit 175794e: 0.240 to 0.261 against 0.6 to 1.0, caught). The tool's Eq. 5 figure is 5 nV
       (design/chopping_budget.md). The entry on the offset row comes with the offset bench (signoff/pending).
   * - 7
     - Deleting the input-pair guard ring does not break LU.b, because the kit's npn cell draws its own p+
       ring.
     - high
     - An own ring check: one closed, contacted p+ ring on Metal1, tied to VSS, whose one hole holds every
       npn and dummy of the cell.
     - layout/checks/guard_ring.py with tests/test_guard_ring.py; fault guard_ring_deleted is caught by
       the ring check, and on the patched copy the kit's DRC and LVS stay clean (run once by hand with
       signoff run --only drc,lvs at commit 10c3e2d).
   * - 8
     - An RC delay cell switching at 0.475 VDD skews m2's duty cycle by 1.5%.
     - medium
     - 240 kHz CLK, a toggle flip-flop for m1, two RC cells that each switch on a rising node into a latch.
       clock_gen does this, with a NOR latch for m2 (row 44).
     - Rows clock_duty_m1 and clock_duty_m2 on the clock testbench after extraction at the three
       specification corners with CLK at 40, 50 and 60% (signoff run on commit 175794e, and again with clock_gen
       in the top cell on commit 7dd64e7: m1 and m2 within 0.02% of half), and the four crossings on
       the schematic (doc/clock_gen.md). The offset run with a +3 sigma auxiliary-offset sample comes with
       the offset bench.
   * - 9
     - An operating-point supply figure misses the clock and delay circuits.
     - medium
     - The supply bench averages a transient over 10 chopping periods.
     - The supply bench averages a transient over 10 chopping periods after the first (row 29) and is
       compared with the sum of the branch currents in design/preamp_budget.md. For the clock path, C V f of
       the two delay MIMs (1.63 pF each, charged once a period) and the twelve chopper switches that M1,
       M1B, M2 and M2B drive (Cgg about 77 fF each, from the tool's 73.5 fC of channel charge) gives 1.67 uA
       at tt against the clock testbench's 2.77 uA. The rest is the crowbar current of the detectors and
       latches and the flip-flop's own nodes, which the hand figure leaves out.
   * - 10
     - The amplifier line of the noise budget was 2 to 3.5 times low at ss_hot_low.
     - medium
     - The tool budgets the raw main path device by device at ss_hot_low and holds it at 8 nV or less.
     - ``risotron size`` budgets it (design/main_amp_budget.md) and stops unless the simulated total at
       ss_hot_low meets the noise row; tests/test_size.py.
   * - 11
     - The offset loop's 1.5 ms time constant is much longer than 40 periods, so a sample with a 40 uV
       switching residual reads 7 uV and still passes the 2 uV drift check.
     - high
     - For each sample run two presets and interpolate to the VY of zero drift; check one sample against a
       run of at least five time constants.
     - Not built yet; the rule is in signoff/pending (risotron:case:offset_drift) for the offset bench.
   * - 12
     - A dead or latched block passes start-up and recovery, because the load and RF hold OUT at REF.
     - high
     - Apply 5 mV of differential input throughout and time settling to OUT - REF = 500 mV, failing when the
       final value is outside the gain and offset limits.
     - Not built yet; the rule is in signoff/pending (risotron:case:startup_dead) for the startup bench.
   * - 13
     - Two closed chopper switches in series with the negative-R cell lower alpha; 360 Ohm switches at
       175 Ohm of source resistance give 1.09 against 1.15.
     - high
     - Count 2 Ron when sizing the cell, and measure alpha through its chopper at 175 Ohm at every corner and
       sample, failing below 1.15.
     - `risotron size` counts 2 Ron at every corner, and the alpha testbench measures through the chopper in
       both states at rsrc 0 and 175 Ohm at seven corners and over 40 samples after extraction (rows
       alpha_corners and alpha_mismatch, signoff run on commit 0031016: least 1.469 and 1.586).
   * - 14
     - main_amp as a unity-gain follower has a second DC solution with OUT at VDD, where the saturated pair
       starves the mirror and the nulling pair holds N1 low; ngspice finds it at 50 C and above.
     - medium
     - The loop bench clamps the follower's input with two diodes that are off at the operating point. The
       state cannot arise in the preamplifier, whose divider keeps the inputs near REF.
     - Loop bench at three corners (operating point checked in doc/main_amp.md).
   * - 15
     - ngspice's DC Newton iteration fails with the kit's npn self-heating at 50 C and above in the loop, and
       a transient operating point gave a loop gain of 6 dB at ss_hot_low.
     - medium
     - The loop bench turns self-heating off in every npn13G2 (alterparam selft=0 and reset); the heating it
       leaves out is about 0.1 K. The extracted netlist also needs rshunt=1e12 at -40 C. Other benches with
       the npn will need the same.
     - Loop bench at ss_hot_low against the tt and ff figures; doc/main_amp.md.
   * - 16
     - The cascodes' sources sit at the collectors, about 1.7 V above the substrate at every corner, past
       the 1.6 V source-body limit that the kit's hv NMOS model card states (vsb_max). Nothing checks it.
     - low
     - None yet. The limit is the model's safe-operating flag, and a junction reverse-biased by 1.7 V in a
       3.3 V device is not stressed; bringing Vce down to 0.65 V would need the cascode-bias diode MD1 run
       at a lower current density than the cascodes. To be decided with the noise budget (issue 3).
     - Operating points in doc/main_amp.md (collector at VDD/2 + 0.1 V or so).
   * - N1
     - The first mirror (20/2 um, 20 uA) gives about 16 nV a device at 1 kHz, 94% of the main path's noise
       power, so the total stays near 14.5 nV at ss_hot_low even with the negative-R cell.
     - high
     - The mirror gets a long channel, sized by the tool from the kit's flicker: 124 um by 18 um in four
       fingers.
     - Raw noise 7.39 nV at ss_hot_low and 6.59 nV at tt on the schematic, mirror 4.06 and 3.57 nV for both
       devices (design/main_amp_budget.md, from ``risotron size``); 7.39 and 6.60 nV after extraction
       (``signoff sim signoff/preamp.toml amp_noise``, commit 81c2e4e).
   * - N2
     - A longer channel at the same width starves the mirror-side cascode at ss_hot_low (10 mV left at
       20/10 um, 23 dB of gain lost).
     - high
     - The tool holds the mirror's Vsg at or below 1.25 V at ss_hot_low; the noise line then asks for more,
       W/L of 6.9 and 1.21 V.
     - Loop bench prints d2_c2, after extraction 0.45, 0.16 and 0.76 V at tt, ss_hot_low and ff_cold_high
       and at least 0.14 V at the crossings; the tool's Vsg against the operating point within 0.3%.
   * - N3
     - The kit's gate-referred flicker grows with the overdrive, so I/L^2 at a fixed width misjudges a long
       mirror by 1.6 times.
     - high
     - K is fitted over the effective overdrive 2 Id/gm at eleven lengths and used only inside the fitted
       range.
     - tests/test_fit.py (a Vov 1% past either end of the fit is refused); the mirror's noise against
       .noise within 1.8% at both corners and both bias currents.
   * - N4
     - About 10 um of length cannot meet the mirror's line of 4.0 nV.
     - medium
     - The tool searches lengths from 8 um to 30 um for the least gate area on the line and chose 18 um,
       4,464 um2 for both devices. The phase margin with it is 72.3 degrees or more at every corner after
       extraction.
     - Loop bench at three corners; fault comp_cap_quarter.
   * - N5
     - The recovery row sets a floor under the offset loop's crossover that "well below 1 kHz" misses.
     - medium
     - risotron size takes the longest time constant that recovers within the row (1.214 ms), uses 70% of
       it (0.809 ms, a crossover of 196.7 Hz at tt) and writes each corner's time constant to
       [loop.aux_tau] of design/sizes.toml with its derivation in design/chopping_budget.md. The step
       testbench that measures it is written but not run by sign-off, because the offset loop is drawn
       open in the top cell (row 59).
     - tests/test_offset_loop.py (the relation by hand); the step testbench and its row aux_tau come with
       the closed loop (signoff/pending, risotron:bench:step).
   * - 17
     - With the long mirror the follower's unity-gain frequency falls well under GBW (4.4 MHz against
       7.6 MHz at tt), because above the mirror's pole (0.9 MHz) only one side's current reaches N1.
     - low
     - None needed for the gain row: the preamplifier's loop crosses near GBW / 101, about 67 kHz, far below
       the mirror's pole. risotron.miller now carries the mirror's pole and zero.
     - tests/test_loop_hand.py (5.55 MHz and 93.8 degrees by hand against 4.40 MHz and 87.9 degrees at the
       sizes of that time; at commit 8de14c9 with n = 6, and with the load conductance of RL and RFB that
       the estimate now takes, 5.01 MHz and 95.4 degrees against 4.13 MHz and 90.6 degrees); the
       review of rows 21 to 24 ran the closed preamplifier loop on the sizes before row 21 (85 degrees or
       more, crossing at up to 139 kHz with R from 500 to 1,000 Ohm); the ac bench comes with the preamp top
       cell.
   * - 18
     - Eq. 10 of the lead paper puts the output pole at three times GBW, which for this output stage would
       take about 100 uA and most of the supply row's margin.
     - medium
     - The output pole is left at GBW and cancelled by RZ's zero; the tool sizes the second stage with
       Eq. 10's output term at that ratio and widens M6 to 100 um, which gives 35 uA.
     - Loop bench at seven corners; M6's current and gm against the operating point within 2.5%.
   * - 19
     - The kit's PSP model adds about a fifth to a long device's white drain noise power through its
       correlated gate-noise generator (igig, 0.46 of the channel's thermal noise in amplitude), and its
       channel's gamma is not 2/3, so Eq. 2 as printed reads the mirror low.
     - medium
     - The tool fits gamma from every generator but flicker of the characterised device and passes it to
       Eq. 2 (about 1.0 for the hv PMOS, 0.78 for the hv NMOS).
     - The mirror's noise against .noise within 1.8%, the nulling pair's within 8.8% (row 25).
   * - 20
     - The tool's own flicker fit does not hold at 2 um (7% high) or in weak inversion, where 2 Id/gm stops
       following the bias.
     - low
     - The fit leaves out lengths under 4 um and overdrives under 0.15 V, and any device outside it is not
       predicted.
     - tests/test_fit.py; the fit's worst residual (3.5%) must stay under 5% or the tool stops.
   * - 21
     - RZ's zero placed on the output pole at tt loses its lead when rppd is best-case and M6 is hot and
       slow, because it rests on the small difference RZ - 1/gm6. The follower's margin fell to 53.6 degrees
       on the schematic and 54.0 after extraction at ss, 3.0 V, 85 C with bcs passives, a crossing that the
       three locked corners never pair. Found while running the crossings and by the review.
     - high
     - RZ puts its zero on the output pole where that pole is lowest (least gm6, lowest rppd sheet and
       least MIM of every corner), 18 um of rppd. signoff/preamp.toml adds four crossings as corners. The
       quarter-CS fault now fails at the hot crossings (43.6 degrees) and not at the locked corners (just
       over 55 degrees), which is where the design is weakest.
     - Loop bench at seven corners: 72.3 to 102.9 degrees after extraction (signoff run, commit 81c2e4e);
       tests/test_size.py checks the corners that RZ and CS are taken at, in both orders of the corners.
   * - 22
     - The hand estimate of the follower's margin (risotron.miller with the mirror's doublet) reads about
       6 degrees high at every corner, more than the 5 degrees that a prediction may miss by, and
       tests/test_loop_hand.py allowed 12.
     - medium
     - None yet: the missing lag is not found. A case at 5 degrees stands as a listed miss, and the tool does
       not use the estimate to size anything.
     - tests/test_loop_hand.py (expected failure, 93.8 against 87.9 degrees at tt); signoff/pending
       (risotron:prediction).
   * - 23
     - A 1 V audio peak into 10 pF and 100 kOhm with RF clips the 30 uA class-A output stage on the negative
       swing (about 33 uA needed at 20 kHz), with 0.45% THD at 1 kHz at ss_hot_low. No row sets the swing.
     - medium
     - The second stage now carries 35 uA for the gain row's bandwidth. At a 1 V peak it gives 0.05 to 0.07%
       THD at 1 kHz and 0.7 to 0.9% at 20 kHz at tt and ss_hot_low (transient of the amp_noise deck with a
       10 mV sine, commit 81c2e4e). A swing or distortion row is to be settled with the supply row.
     - signoff/pending (risotron:case:output_swing).
   * - 24
     - The droop budget took gm1 as Ic/VT, 4.5% above the kit's npn, and left 0.125 dB for everything one pole
       misses. With ideal R and RF the gain at 20 kHz was 39.53 dB at ss_hot_low, 0.03 dB inside the row.
     - low
     - CS is sized from the kit npn's gm, and 0.6 of the row's margin goes to the droop, so GBW is 7.55 MHz and
       CS 13.5 pF. The gain at 20 kHz is now 39.65 dB or more at the three corners and two hot crossings.
     - AC run of the amp_noise deck at five corners (commit 81c2e4e); the ac bench on the preamp comes with the
       feedback array.
   * - 25
     - The tool reads the nulling pair's noise 8.8% high at ss_hot_low, close to the 10% that stops it. Its
       devices are 1 um wide, and the hv NMOS is characterised 4 um wide, so the narrow channel's lower
       flicker or gm is not in the fit.
     - low
     - None yet. Characterising the hv NMOS at the widths that the search may pick would close it. The design
       is not at risk, because the simulated noise is the lower figure.
     - design/main_amp_budget.md (every compared figure); the confirmation stops the tool past 10%.
   * - 26
     - The preamplifier's loop closes inside the preamp cell (main_amp's output and RF meet on OUT), so no
       series probe can break it in the extracted netlist, and signoff measures loop_margin only on a
       testbench that holds preamp.
     - medium
     - pm_closed is the product of the amplifier's gain under its real loads, v(OUT) / v(XP - XN) from an
       input run, and the network's ratio, -v(XP - XN) / v(OUT) from a run with a test current into OUT,
       with XP and XN probed inside the cell. The method is exact while OUT depends on XP - XN alone. The
       review found it within 0.09 degrees of a Tian probe with an ideal negative resistor across XP and XN
       at alpha 1.15, where the cell's current through RF adds a small error.
     - tb_split.sch (main_amp and feedback joined by the testbench, Tian probe at OUT) agrees within
       0.01 degrees at tt and ss_hot_low on the schematic; ``risotron size`` stops past 1 degree
       (design/preamp_budget.md).
   * - 27
     - The supply row holds at 3.3 V at 85 C as well, where both PTAT lines are 1.19 times their 27 C
       value. main_amp with its two bias currents draws 99.4 uA there (ff_hot_low, extracted), and the
       plan's lines for the unbuilt cells (negative-R cell 74 uA at 85 C, auxiliary path 12, clock 5, bias
       core up to 12) bring the block to 191 to 203 uA against 200.
     - medium
     - None yet. doc/preamp.md restates the budget at 85 C and 3.3 V and gives every unbuilt cell its share
       before it is designed. Current can be recovered in main_amp's bias branches if the share is short.
     - The supply bench at seven corners (signoff run); signoff/pending (risotron:case:supply_budget).
   * - 28
     - At VDD = 3.0 V with VYP and VYN at REF, the nulling tail MTY leaves saturation (vds - vdsat down to
       -0.12 V at ss_hot_low) and carries 2.11 uA against 2.5, which cuts the null range from 3.5 to
       3.0 mV. The cascode-gate source MPC is 0.01 to 0.035 V out of saturation at ss_hot_low and
       ss_hot_low_bcs.
     - low
     - None yet. The auxiliary path sets VY's common mode, and finding N5 resizes the nulling tail; both come
       with aux_amp. MPC can be widened then.
     - Operating points of the ac testbench at the 3.0 V corners, made in the review; with the tool's sizes,
       rows 63 and 69 (MTY settled with VY at REF, MPC -0.030 V at ss_hot_low_bcs); signoff/pending
       (risotron:case:saturation_low_supply). The integrator's common mode is not settled, because the
       offset loop is drawn open (row 59).
   * - 29
     - The supply testbench averaged 10 periods of the 240 kHz CLK from t = 0, which is 5 chopping periods
       and will include the clock path's start-up.
     - low
     - It now runs 11 chopping periods and averages the last 10.
     - tb_supply.sch; signoff run.
   * - 30
     - The feedback cell extracted on its own is not the network that the preamp extraction holds: R_P
       508.0 and R_N 499.1 Ohm, RF_P 51.13 and RF_N 50.24 kOhm, and megaohm paths from INP to REF and INN to
       OUT, against RF/R = 100.65 on both sides inside preamp. A Tian probe on the extracted split cells
       therefore reads 0.45 to 0.56 degrees off pm_closed.
     - low
     - The split check runs on the schematic only (tb_split.sch, in ``risotron size``). Every row is measured
       on the preamp extraction. The cause in the standalone extraction is not found.
     - signoff/pending (risotron:case:feedback_extraction).
   * - 31
     - rppd mismatch moves the gain: 400 samples of the kit's mismatch on two parallel against fifty series
       units give sigma 0.49%, so at 3 sigma the band minimum at ss_hot_low is 39.53 dB on the schematic
       (0.03 dB inside the row) and 39.62 dB after extraction. No row samples the gain.
     - medium
     - None yet. The row holds at its corners without mismatch. More margin would need a higher GBW (less CS)
       at the cost of the follower's margin.
     - Monte Carlo outside CI, made in the review; signoff/pending (risotron:case:gain_mismatch).
   * - 32
     - The operating point of the extracted preamp takes gmin stepping, which is slow on the extracted
       matrix. Every op and AC run paid for it, so one loop run took 211 CPU seconds at tt and the whole
       sign-off run 40 CPU minutes. Skipping gmin stepping (37 s a run) left source stepping alone, which
       failed at ff_hot_low in a clean build and gave one noise state a wrong point (8.58 nV).
     - medium
     - The preamp testbenches solve with KLU (70 s for the same run, same figures) and keep gmin stepping,
       start from nodesets for main_amp and the cell, and set gmin to 1e-10, because the off chopper
       switches' inner nodes still left the matrix singular at tt and ff_hot_low in another build (the
       figures move by under 0.01%). Source stepping ramps CLK with the supply, so the switches opened and the
       cell latched on the way at ss_cold_low; CLK is a behavioural source that source stepping leaves
       alone. The noise testbench keeps the default solver, which .noise needs. In the loop testbench the
       follower and the preamp were one matrix, so the preamp's gmin stepping was forced on the follower,
       which then found no point at ss_cold_low in the compensation fault's copy (clean-clone CI on 3b702aa,
       twice). Op runs of each part alone over four builds' extractions and seven corners all converged, so
       the testbench now powers one circuit at a time (parameters fol and pre).
       The clean-clone CI run on 0bc291f then failed the ac testbench at ff_cold_high and ff_cold_high_wcs
       (state a, every method failed with KLU); the same deck converged in 10 s with the default solver and
       the same gain, so tb_ac drops KLU. In the clean-clone CI run on 20ee6a4 the spec group then met the
       gain row at every corner; that run's full verdict is in the closing note of issue 9.
     - Clean-clone CI run of the closing note; the failed clean runs on commits f21c0eb (gmin stepping
       skipped) and 3b702aa (follower and preamp solved together).
   * - 33
     - While sizing, emitter resistors of a quarter and 0.4 of a square left the loop testbench without an
       operating point at tt, and the cell's noise read 11% over its prediction at ss_hot_low because the
       pair's base resistances add to its noise in full but to abs(RN) only through beta.
     - medium
     - RE is at least half a square (1 um at 2 um width). The tool characterises the pair's loop noise as a
       resistance from a shorted pair, so cell and prediction now agree within 1%.
     - `risotron size` (design/preamp_budget.md, the cell's white noise at tt and ss_hot_low).
   * - 34
     - The cell's offset current is chopped into a square wave at OUT. The kit gives every npn13G2 10% area
       mismatch whatever its size, so the offset current has sigma 1.9 uA at ss_hot_low and OUT(a) -
       OUT(b) sigma 0.47 V over 40 samples (largest 1.1 V), which clips a 1 V peak in every other phase. The
       offset loop cannot remove it, because it is a current into the feedback array.
     - high
     - None in this step. More npn instances a side divide it by the square root of their count, and a
       ripple-reduction loop removes it. The offset bench and the output swing will show it.
     - Mismatch runs of the review on the schematic; signoff/pending (risotron:case:chop_ripple).
   * - 35
     - CLKB comes from CLK through an inverter, so both switch pairs are open for up to 1.7 ns at one edge.
       The cell regenerates in about 0.2 ns, swings RA - RB by up to 0.7 V and kicks XP - XN by 91 mV at
       every edge, and the extracted supply testbench stopped on a time step of 1e-20 s.
     - high
     - A 1 pF hold capacitor across A and B (two MIMs, one each way round) slows the regeneration to about
       2 ns: RA - RB then stays within 0.1 mV and XP - XN within 0.06 mV at the edges at ss_hot_low and tt.
       The clock generator must still give this chopper phases that overlap.
     - A transient of the supply testbench with the edges measured, outside CI; the supply row at seven
       corners (signoff run, commit 0031016); signoff/pending (risotron:cell:clock_gen).
   * - 36
     - The supply row at 3.3 V and the loop margin at ff_hot_low with 175 Ohm could no longer be measured on
       the schematic: the transient stopped at a clock edge and the second operating point of the loop
       testbench failed.
     - high
     - Rows 32 and 35, and Gear integration in the supply testbench.
     - signoff run on commit 0031016: 7 of 7 supply runs and 14 of 14 loop runs.
   * - 37
     - Below about 2 V of supply the NMOS switches cannot close at mid-supply, alpha falls to 1.03 at 2.0 V
       (ss_hot_low, 175 Ohm) and the cell latches during the supply ramp, where the transient aborted.
     - medium
     - The switches must be held closed, A shorted to B, until the supply and the bias are up; that comes
       with the clock generator and the start-up circuit.
     - Not built yet; signoff/pending (risotron:cell:clock_gen, preamp:spec:startup).
   * - 38
     - With the inputs open the cell latches and puts about 1 V square on XP - XN. The block recovers in
       about 12 us where the transient runs, but most open-input transients aborted at some corner.
     - medium
     - Limit the latched swing or short the cell while an input is open, and fix the bench's integration
       before the recovery row is judged.
     - Not built yet; signoff/pending (risotron:case:recovery_latch).
   * - 39
     - main_amp's offset at XP - XN has sigma 2.7 mV over 40 samples at ss_hot_low (largest 5.4 mV), against
       a planned nulling range of 3.0 to 3.5 mV.
     - medium
     - Size the nulling tail for at least 8 mV with the auxiliary path. risotron size now draws n = 6
       instances a side and a nulling pair of 12 um by 22 um for a range of 6.6 mV at ss_hot_low against
       3 sigma of 5.35 mV (design/main_amp_budget.md, row 68).
     - risotron size and tests/test_offset_loop.py (the instance count just either side of the range); no
       bench judges the range while the offset loop is open; signoff/pending (risotron:case:null_range).
   * - 40
     - With NMOS switches alpha depends on the common mode: at ss_hot_low and 175 Ohm it is 1.20 with REF
       0.3 V above VDD/2 and 0.73 (latched) at 0.4 V above.
     - low
     - The specification pins REF at VDD/2. The window goes into the datasheet.
     - Review runs on the schematic; signoff/pending (risotron:case:ref_window).
   * - 41
     - The noise bench had no post script in signoff/preamp.toml, so the noise row could not be judged, and
       signoff/pending and doc/preamp.md still described the cell as unbuilt.
     - medium
     - The post script is configured and the files are updated.
     - signoff run on commit 0031016 (noise_1k and nef from the post script at seven corners).
   * - 42
     - The post script knows an extracted device of the cell by a net named xnr_*. Resistors put in series
       with the cell's npn on new nets without that prefix made it count their flicker at 1 kHz (7.57 against
       6.96 nV). A chopped device whose every terminal is on a port net would be missed the same way.
     - low
     - Every device of neg_r touches an internal net of the cell, so the rule holds for the present layout.
       Keep the prefix on any net added inside the cell.
     - The one-off wiring run of doc/neg_r.md.
   * - 43
     - The post script's band integral differs from ngspice's inoise_total by 3% when the gain falls within
       the band, and a chopped flicker generator behind a capacitor, whose density does not fall as 1/f at
       the two lowest frequencies, stops the script.
     - low
     - None. The preamp's gain is flat in the band, and the cell's generators fall as 1/f.
     - Two expected failures in tests/test_noise_post.py.
   * - 44
     - Mod2 works in the voltage domain ahead of the integrator, and on overlapping phases it shorts the
       spike filter's outputs FP and FN at every edge, which resets the filter's state 240,000 times a
       second. The plan held that an overlap does no harm there.
     - medium
     - m2 comes from a NOR latch, whose outputs are never high together, while m1 keeps the NAND latch's
       overlap that the negative-R cell needs (row 35).
     - clock_gen's schematic; the clock testbench's duty rows (row 8).
   * - 45
     - About a quarter of the spike filter's capacitance on FP and FN is not the MIMs but Mod2's 60 um
       switches and the mirrors' drains, so R and C alone put the filter near 250 kHz.
     - low
     - The tool sizes the MIMs on the aux testbench for 300 kHz, and the row's band holds 5% for that
       capacitance beside 10% each for the sheet and the MIM.
     - Row aux_filter at seven corners after extraction (signoff run on commit 175794e).
   * - 46
     - Eq. 2 with the long-channel gamma of 2/3 read the stage 15% low at tt with a weakly inverted pair
       (20 um by 4 um a side at 1.5 uA), and the kit's fitted gamma holds only from 0.15 V of effective
       overdrive.
     - medium
     - The pair is 20 um wide (0.18 V), inside the fit, where Eq. 2 with the fitted gamma agrees within
       1.1%. Its noise is about a fifth higher than the weakly inverted pair's.
     - ``risotron size`` stops past 10% (design/chopping_budget.md); tests/test_chopping.py.
   * - 47
     - The auxiliary stage's noise through the offset loop is 9.6 nV raw at 1 kHz at tt, 7.1 nV at
       ss_hot_low and 13.6 nV at ff_cold_high, where the crossover is 274 Hz, against the plan's 2.0 nV
       line. With (alpha - 1)/alpha near 0.5 it would take the noise row at ff_cold_high from 5.17 to about
       8.5 nV, and at ss_hot_low from 6.95 to about 7.8 nV.
     - high
     - None yet. More current in the stage, a wider nulling range per volt of VY, or a loop that slows after
       recovery; settled with the offset loop in the top cell.
     - design/chopping_budget.md (each corner at its own crossover, row 54); signoff/pending
       (risotron:case:aux_noise_line).
   * - 48
     - m1 also chops the negative-R cell's offset current, so a duty error of m1 leaves epsilon times its
       square wave at DC. With 14.1 mV (3 sigma) of that square wave at the input, m2's bound of 0.099% would
       allow 14 uV.
     - medium
     - m1's bound is 0.070% (10 uV), measured as row clock_duty_m1.
     - Row clock_duty_m1 (signoff run on commit 175794e); tests/test_chopping.py.
   * - 49
     - Eq. 5 assumes that each clock spike flows while the chopper is in one state. With m1's overlapping
       phases the injection falls in the overlap, where all four switches short Mod1's inputs: a planted
       100 fF left 2 uV against Eq. 5's 52.6 uV.
     - low
     - None needed: the residual is smaller than Eq. 5 says. The tool checks Eq. 5 on a deck whose phases
       switch together and whose spike outlasts the edge (4.8% apart).
     - ``risotron size`` (doc/clock_gen.md).
   * - 50
     - With C and CB made by one inverter from CLK, a 10 ns CLK edge toggled the flip-flop twice, and m2
       never switched. With the three-inverter buffer a 10 ns edge works at ff_cold_high, and a 30 ns edge
       stopped the transient there on a time step of 2.5e-21 s at the first buffer.
     - medium
     - CLK is buffered by three inverters. The port table asks for a 3.3 V CMOS clock; edges slower than
       10 ns were not shown to work.
     - Prototype transients at ff_cold_high outside CI; the clock testbench uses 2 ns edges.
   * - 51
     - The clock testbench stopped on a time step of 2.5e-21 s at ff_cold_high in the flip-flop's clock
       nodes, and at ss_hot_low and ff_cold_high in aux_amp's input node while aux_amp was powered in the
       transient.
     - low
     - reltol 1e-4, and aux_amp (which gives tau_c from an AC run) is switched off for the transient.
     - The clock testbench at seven corners on the schematic (doc/clock_gen.md).
   * - 52
     - Mod2's 60 um switches (the chopper cell that the negative-R cell needs) throw FP, FN, IP and IN down by
       about 1.3 V in common mode at every m2 edge, because only 490 kOhm and parasitics hold that common
       mode. The integrator's current spikes to -56 and +30 uA and the two edges differ, so with the real
       clocks and VY held at REF the offset loop would null 1.4 mV off (1.2 to 1.4 mV at the three corners,
       no mismatch). With 1 um switches the kick falls to 0.13 V and the residual to 0.27 mV.
     - high
     - None yet. A small switch cell for Mod2, half the filter capacitor from FP and FN to REF, or
       half-size dummies; the plan's single chopper cell for all four modulators is to be revised with the
       offset loop in the top cell.
     - Review transients of clock_gen into aux_amp at three corners; signoff/pending
       (risotron:case:mod2_injection).
   * - 53
     - The integrator's offset reaches the input divided only by the stage gain times the demodulation gain
       (about 6.5): 1.78 mV systematic and 5.3 mV sigma over 40 samples at tt in the five-transistor stage
       are 0.27 mV and 0.81 mV at the input, about 2.7 mV for abs(mean) + 3 sigma against 50 uV. Moving VY
       by 0.6 V takes another 0.9 mV at the integrator's input.
     - high
     - None yet. About 40 dB of gain ahead of the integrator, or a differential large-area integrator with
       its own line in the offset budget; comes with the offset loop and its bench.
     - Review Monte Carlo of the integrator in unity feedback; signoff/pending
       (risotron:case:integrator_offset).
   * - 54
     - The crossover moves with the integrator's unity frequency and the demodulation gain, which row
       aux_gain does not bound: at ss_hot_low it falls to about 94 Hz (tau 1.69 ms), and recovery by the
       tool's own formula takes 5.35 ms. At ff_cold_high it rises to about 275 Hz, so the noise line there
       is about 13.6 nV, not the 7.6 nV that the report first gave with the typical crossover.
     - medium
     - The report now gives each corner's own crossover and noise line. Still open: bound the product of
       the stage gain, the integrator's unity frequency, the demodulation gain and the nulling gain at each
       corner.
     - Review from design/chopping_budget.md; the step bench's aux_tau row comes with the offset loop
       (signoff/pending, risotron:case:aux_loop_spread).
   * - 55
     - The 0.5 ms return time is set by the error, not by the integrator's slew: with the nulling pair fully
       steered the integrator gives 4.5 nA of its 21 nA tail at ss_hot_low, and 0.87 V on 10.3 pF takes
       about 2 ms, so recovery comes to about 6.9 ms against 5 ms.
     - medium
     - None yet. Clamp VY to the nulling pair's active range and take the return time from the
       integrator's current at the starting error.
     - Review transient; signoff/pending (risotron:case:aux_loop_spread).
   * - 56
     - The usable nulling range is about 58% of the 3.54 mV that the tool takes: the integrator's output
       stops near REF + 0.4 V, and with VYN at REF the nulling tail starves to 1.52 uA at REF - 0.6 V
       (ss_hot_low), leaving about 2.1 mV at the input against the 3 sigma of 8.1 mV of row 39.
     - medium
     - None yet. A differential VY, or a nulling pair that needs about 0.3 V, sized to row 39's range.
     - Review DC sweeps; signoff/pending (risotron:case:vy_range, risotron:case:null_range).
   * - 57
     - The offset loop's sign: aux_amp's VY falls as XP - XN rises. On VYP it would be positive feedback
       and rail VY.
     - high
     - VY is to drive VYN (MN2, on the C2 side) with VYP at REF. A static op of the schematic with VY on
       VYN settled at REF - 71 mV at tt in the review of row 64 onwards, and the chopped step run
       converged. The loop is drawn open for now (row 59).
     - tests/test_offset_loop.py; the step testbench and the fault aux_demodulator_inverted once the loop
       closes (signoff/pending, risotron:bench:step).
   * - 58
     - The nulling pair of least gm that meets the 2.0 nV line with Vgs at most 1.15 V at ss_hot_low has
       about four times the old nulling gain (0.024 against 0.006), which forces the integrator's gm down
       (pair 0.3 um by 20 um, tail 0.3 um by 50 um) and put the integrator's unity frequency at about 1.1
       kHz against 4.3 kHz.
     - medium
     - risotron size sizes CFa from the integrator it characterises (53.5 um a side); the loop's speed is
       judged only with the loop closed (row 66).
     - design/chopping_budget.md from `risotron size`; signoff/pending (risotron:bench:step).
   * - 59
     - With VY on VYN, the integrator's device current noise reaches the input as i_n g_null / (omega CFa).
       risotron size's noise run of the closed schematic gave 30.5 nV at 1 kHz at tt against the 8 nV
       row (row 67 gives the review's own figures).
     - high
     - The loop is drawn open in the top cell: VYP and VYN at REF, VY unloaded, and aux_amp's chopped nets
       leave the noise post script until the loop closes. A quieter integrator, or gain ahead of it, comes
       first (rows 53 and 67).
     - risotron size's preamp noise run (schematic); signoff/pending (risotron:case:integrator_noise).
   * - 60
     - With IBP and IBF scaled by the corner's rppd sheet (row R2 of the plan's review), clock_gen and
       aux_amp running and the old cell, the supply testbench gave 203.6 uA at ff_hot_low and 202.3 uA at
       ss_hot_low_bcs on the schematic.
     - high
     - risotron size gives the negative-R cell what is left of 190 uA at the worst corner (3.3 V, 85 C,
       best-case rppd) after main_amp, aux_amp's 8 uA and clock_gen's 4 uA, and reports each share; the
       cell went from 23 to 20 fingers. The cell's hand figures now follow the sheet as well.
     - The supply testbench at seven corners after extraction (signoff run, doc/preamp.md); design/preamp_budget.md.
   * - 61
     - With clock_gen's edges in the supply transient, Gear with trtol 1 stopped on a time step too small at
       ss_hot_low, ss_cold_low and ff_cold_high_wcs.
     - low
     - The trapezoidal rule with trtol 1, which ran at all ten corners on the schematic.
     - The supply testbench at seven corners (signoff run).
   * - 62
     - The loop testbench found no operating point of the preamp at ss_hot_low with KLU: with CLK low at
       the default reltol, and with CLK high at reltol 1e-4.
     - low
     - ngspice's default sparse solver, as in the ac testbench.
     - risotron size's loop runs at tt and ss_hot_low; the loop testbench at seven corners (signoff run).
   * - 63
     - Row 28 with the tool's sizes (MTY 8 um by 4 um in two fingers, nulling pair 12 um by 22 um, MPC two
       fingers) and VY at REF at 3.0 V on the schematic: MTY's vds - vdsat is +0.154 V at ss_hot_low,
       +0.102 V at ss_hot_low_bcs, +0.204 V at ff_hot_low and +0.172 V at ss_cold_low. MPC's is +0.022 V
       at ss_hot_low and -0.030 V at ss_hot_low_bcs.
     - low
     - MTY is settled with VY at REF. MPC stays open at ss_hot_low_bcs, and both margins must be taken
       again at both ends of VY's range once the loop closes (row 69).
     - Operating points of the ac testbench's schematic deck from risotron size at four 3.0 V corners;
       signoff/pending (risotron:case:saturation_low_supply).
   * - 64
     - The static testbenches do not always hold the chopper state they claim: clock_gen's flip-flop has
       two stable states for each level of CLK, and the nodesets are lost when ngspice falls back to gmin
       stepping. In 13 of 28 bench and corner pairs (ac, noise and loop at seven corners, schematic, the
       sizes before the rerun) the same state was solved twice, so a row takes one state twice.
     - high
     - None yet. A set or reset input on clock_gen that the static testbenches drive, which row 37 needs
       for start-up too. Until then the rows stand on whichever state is solved.
     - Review operating points; signoff/pending (risotron:case:static_state).
   * - 65
     - design/sizes.toml held sizes typed in (n = 8) and from older tool versions, and lacked the
       [loop.aux_tau] table, so `make` stopped at the step testbench.
     - high
     - risotron size was rerun and its file committed; tests/test_size.py compares the committed file
       with the tool's output.
     - tests/test_size.py; `make all`.
   * - 66
     - The 0.3 um by 20 um integrator pair gives 73 nS at tt against about 281 nS that a CFa of 58.8 um
       was sized for; the step testbench with VY on VYN measured aux_tau 3.65 ms at tt against the tool's
       1.044 ms, which would take recovery to about 10.5 ms against 5 ms.
     - high
     - The rerun sized CFa from the characterised integrator (53.5 um a side, aux_tau 0.81 ms predicted at
       tt); the integrator's gm and CFa must be sized together with its noise (row 67).
     - Review step run at tt on the schematic; the step testbench once the loop closes
       (signoff/pending, risotron:bench:step).
   * - 67
     - The integrator's noise through the closed loop does not reproduce row 59's 30.5 nV: with CFa at 58.8
       um the closed-loop noise testbench gave 8.22 nV at tt, 8.03 nV at ss_hot_low and 8.77 nV at
       ff_cold_high, because that loop was slow (row 66); with CFa cut to 30 um to restore the crossover it
       gave 21.8 nV at tt. At a fixed crossover the term is v_n,int (f_c / f) / (A d), with A d about 6
       (stage gain times demodulation gain), so a larger CFa helps only by slowing the loop. nef rose from
       2.83 to 8.17 at tt with the loop closed.
     - high
     - None yet. About 26 dB less gate-referred integrator noise against A d, by a wider weak-inversion
       pair at more current with CFa scaled to hold the crossover, or gain ahead of the integrator, with
       the integrator as its own line of the noise budget.
     - Review noise runs on the schematic; signoff/pending (risotron:case:integrator_noise).
   * - 68
     - The nulling range: a DC sweep of VYN with n = 8 and the older nulling pair gave -1.49 to +1.67 mV
       at ss_hot_low against a 3 sigma of 4.63 mV, short on the negative side where the nulling tail
       starves. The integrator swings VY to REF + 0.64 to 0.77 V, not the 0.35 V that the tool assumes,
       and the range must also cover the residuals of rows 52 and 53.
     - high
     - The rerun chose n = 6 with the nulling pair of 12 um by 22 um, a range of 6.6 mV predicted at
       ss_hot_low against 3 sigma of 5.35 mV. Still open: a range per volt of VY, the starving tail
       below REF, and the residuals.
     - Review DC sweeps; signoff/pending (risotron:case:null_range).
   * - 69
     - The tool bounds the nulling pair's Vgs with half the tail in each device, while the headroom is
       least with the whole tail in one (about (sqrt(2) - 1) Vov higher), and MTY's margin falls by about
       65 mV with VY at REF - 0.35 V.
     - medium
     - None yet. Check the bound with the whole tail in one device against MTY's vdsat at 3.0 V.
     - Review operating points; signoff/pending (risotron:case:saturation_low_supply).
   * - 70
     - With n = 8 instances a side, each npn runs at a quarter of the current of n = 2, so E and the
       collectors rise by about 44 mV and D2 - C2 fell to 0.080 V at ss_hot_low_bcs against the 0.1 V of
       row N2. The mirror's Vsg bound takes C2 as fixed whatever n is.
     - medium
     - None yet. Take C2 from Vbe at Ic / n when bounding the mirror's Vsg; the rerun chose n = 6.
     - Review operating points; d2_c2 is printed by the loop testbench but no row bounds it.
   * - 71
     - The supply share books aux_amp at a fixed 8 uA and clock_gen at 4 uA, while MBA makes aux_amp's
       bias PTAT and sheet-following (9.3 uA measured at ff_hot_low) and clock_gen takes 2.7 uA there.
     - low
     - None yet; the two errors nearly cancel. Take aux_amp.supply at the worst corner and the clock
       testbench's figure.
     - The supply testbench at seven corners (signoff run).
   * - 72
     - main_amp's size() picks the tail, the nulling pair, n and CS at unscaled bias, while the benches'
       sources give 9.1% less at ss_hot_low (wcs rppd). The bench scaling follows the sheet but not
       rppd's temperature coefficient (about 1% at 85 C).
     - low
     - The bench test now covers every testbench, tb_step and tb_offset included. The sizing at the scaled
       bias and the temperature coefficient are open.
     - tests/test_offset_loop.py; noted for the bias cell (signoff/pending, risotron:cell:bias).
   * - 73
     - With n instances a side, the tool's compensation took gm1 as twice the gm of one npn at the
       collector current of a two-instance probe, whatever n was drawn; its test took twice the gm at the
       drawn n's collector current. Both read one side's transconductance wrong by n/2 for n other than 2,
       and the test failed on the hand case by a factor of 2.
     - medium
     - gm1 is now n times one npn's gm at the drawn n's collector current, in the tool and in its test.
       With the kit's npn near gm = Ic/VT the sized CS moves little; the rerun of risotron size gives the
       committed sizes.
     - tests/test_size.py (test_compensation_takes_the_worst_corner_in_either_order); risotron size.
   * - 74
     - The loop testbench's follower found no operating point at tt on the schematic (NaN at the first
       iteration, then gmin and source stepping failed, with the matrix singular at a dummy npn13G2's
       inner base) once main_amp carried its two dummy npn13G2 with every terminal on VSS and the
       unpowered top cell, with clock_gen and aux_amp, stood in the same matrix. tests/test_loop_hand.py
       errored on it. With the deck's gmin of 1e-10 the follower failed at tt, ss_hot_low, ss_cold_low
       and ff_cold_high_wcs; with the default gmin it was found at all seven corners on the schematic,
       but in the extraction of the compensation fault (comp_cap_quarter) it still failed at tt, where
       ngspice fell back to a transient operating point that ran over 18 minutes.
     - high
     - The follower's run no longer holds the preamp cell: the instance line and its nodesets stand in the
       deck inside .if (rsrc >= 0), and the symbol is kept with spice_ignore so that xschem still writes
       the cells. rshunt is 10 GOhm in place of 1 TOhm, and gmin of 1e-10 is set in .control for the
       preamp's runs only (an .option line inside .if is applied whatever the condition). The fault's
       follower at tt then solved in 9 CPU seconds (hand-edited copy of its deck), and on the schematic the
       margins of all seven corners did not move (phase_margin least 80.75 deg, loop_margin least 77.63 deg,
       both at ss_hot_low_bcs).
     - tests/test_loop_hand.py; ``signoff sim signoff/preamp.toml loop --schematic`` at every corner, and
       the loop testbench and the fault comp_cap_quarter after extraction in the full ``signoff run``.
   * - 75
     - After extraction of the top cell with clock_gen and aux_amp, the supply testbench's trapezoidal rule
       stopped on a time step too small at six of seven corners (``signoff run`` on commit fb30eb5), with
       main_amp's pair at XN named, near m2's edges. The offset prototype stopped in the same way at 4.58 us.
     - high
     - Gear with trtol 1 and reltol 1e-4, as in the step testbench, in the supply and offset testbenches. The
       supply transient was cut from 10 chopping periods after the first to 2: at tt after extraction the
       averages over 2, 5 and 10 periods were 152.547, 152.546 and 152.545 uA. The long run took 325 to
       343 CPU seconds a corner (hand-edited copies of the decks); the short one at seven corners took 11
       CPU-minutes in all, extraction included.
     - ``signoff sim signoff/preamp.toml supply`` after extraction at seven corners (highest 190.79 uA
       at ff_hot_low against 200); the full ``signoff run``.
   * - 76
     - With clock_gen and aux_amp in the top cell, ``signoff run signoff/preamp.toml`` on commit 7dd64e7
       took 145 CPU-minutes (8659 s user and 67 s system), which on two cores is over the CI run's 60
       minutes. Per-run wall times read from the run folders: the loop testbench 53 minutes (21 runs, the
       preamp's runs about 3 minutes each), the clock testbench 33 and its fault copy 15, the gain fault's
       ac testbench 18, the ac testbench 13, noise 11 and supply 11.
     - medium
     - Each ac analysis finds its own operating point, so the op ahead of it in the ac and loop testbenches
       went; the preamp's loop sweep spans 1 kHz to 10 MHz on the same grid of points; the clock transient
       measures after the first m1 period. A preamp loop run at tt took 115 CPU seconds in place of 180 with
       the same pm_closed; the gain, loop and clock figures on the schematic did not move (clock within
       0.0001 in dt_tau).
     - The clean-clone CI run on commit 8de14c9 (CPU-minutes in the closing note).
   * - 77
     - In the clean-clone CI run on commit 8de14c9, the preamp's loop run at ff_cold_high with rsrc 0 found
       no operating point (gmin and source stepping failed, the transient operating point stopped) and was
       stopped at 30 minutes, so loop_margin had no value there and CI failed. The same corner passed in
       the working tree's extraction; the unpowered follower, whose npn13G2 all sit at zero bias, stood in
       the matrix.
     - high
     - The follower's instance line and nodesets stand inside .if (rsrc < 0), as the preamp's do inside
       the .else, so each run holds only its own circuit. The failing deck of that run, with the follower's
       lines taken out by hand, found its operating point by dynamic gmin stepping. The figures on the
       schematic did not move (phase_margin 80.75 deg, loop_margin 77.63 deg, both least at ss_hot_low_bcs).
       The clean-clone CI run on that commit, 5adf353, then found no operating point at tt (rsrc 175) and
       ss_cold_low (rsrc 0), source stepping stopping on a singular matrix at the follower clamps' Vlo
       branch. The clamps now stand only in the follower's runs too; the two failing decks of that run,
       with the clamps taken out by hand, passed their first operating points by dynamic gmin stepping.
     - ``signoff sim signoff/preamp.toml loop --schematic``; hand runs of the failing decks. No clean-clone
       CI run was made on the commit that moves the clamps.
   * - R2
     - Finding R2 of the plan's review: the measured supply current came from ideal bench sources, while
       the bias cell's rppd-made currents rise about 10% at res bcs.
     - high
     - Every testbench's IBP and IBF follow the corner's rppd sheet against typical, and risotron size gives
       each part its share at ff_hot_low, the negative-R cell what is left of 190 uA (row 60).
     - The supply testbench after extraction at seven corners with the scaled sources, 190.79 uA at
       ff_hot_low and 189.76 uA at ss_hot_low_bcs (``signoff sim signoff/preamp.toml supply`` on commit
       7dd64e7, and the full ``signoff run``); tests/test_offset_loop.py (the sheet ratio and the shares).
       The run with the bias cell comes with that cell.
   * - R5
     - Finding R5 of the plan's review, offset-loop half: no check could see a dead or inverted offset loop.
     - medium
     - xschem/tb_step.sch starts the integrator a known step off its null from both sides and prints aux_tau;
       tests/faults/aux_demodulator_inverted.patch swaps Mod2's clock phases. Neither is run by sign-off
       while the loop is drawn open (row 59), so the own row aux_tau and the fault are not registered.
     - benches/step_post.py's hand cases in the tests; signoff/pending (risotron:bench:step,
       risotron:fault:aux_demodulator_inverted).
