Design review
=============

The architecture plan (*Akiden architecture*) was reviewed before design work by reviewers who
had no part in it and who worked concrete cases through it. Each fault they could show is
listed below with the fix that went into the plan and the test or run that covers it. R9 to
R13 come from a second review, of the first whole circuit, R14 to R21 from a third, of
the drawn core, the model and the flow, and of the plan's next steps, and R27 to R36 from a
fourth, of the block-run model and the common-centroid bias, and of the plan that answered it.
R37 and R38 come from a check of the passband retune made before the RF line-up was built, and
the RF line-up closes them with R18, R19, R23 and the p1db part of R28. The gain step closes
R22 and R24 to R26. The results quoted are from the
sign-off run named in the README (output stage, mirror, DAC and comparator extracted, gain
stage on its schematic) unless a row names another run. R1 to R8 were first closed on the
schematic, and their figures below are from that same run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - M1 and M2 share one interdigitated array inside M2's deep n-well. M1's grounded
       source then sits in M2's p-well at mid, a diode forward biased by about 0.9 V that
       clamps mid near 0.62 V at tt. A tub per finger breaks the deep n-well width and
       spacing rules.
     - high
     - M2 is its own array in its own deep n-well, body on mid, with an n-well ring on vdd.
       M1 is a separate array with its body on vss. The trim absorbs their mismatch.
     - akiden_output is drawn with each device in its own deep n-well tub (M1's body on
       vss_pa, M2's on mid). Its LVS matches, and the planted fault that leaves M2's deep
       n-well out is caught by LVS (signoff/akiden_output.toml). calib at ss_cold and ff_hot
       with 8 samples trims within 5.5 and 5.2 mV.
   * - R2
     - "mid above vdd/2 keeps the bit" leaves the midpoint 0 to 1 whole step above vdd/2,
       one-sided, which at the slow and hot corner reached the limit.
     - high
     - A half-unit sink in the DAC, switched on by done, holds mid(code + 1/2). The RF
       benches' operating-point trim switches it on too.
     - The controller testbench places the trim point 0.05, 0.2, 0.8 and 0.95 of a step above
       code boundaries and checks the held point is within half a step: no failure. calib at
       ss_hot with 8 samples: at most 5.0 mV, and 7.5 mV over all corners and samples.
   * - R3
     - The trim range is short at ff_hot, because the need is vdd/2 - vb1, not the drop the
       plan had sized.
     - high
     - Range sized from vdd/2 - Vgs2 at every corner, with an always-on offset sink plus 31
       steps. Here the smallest need (ss_cold) is only about five steps, so the offset sink
       sized to nothing and was left out (design notes), and the unit devices were enlarged
       for the spread at the top.
     - calib prints the trimmed code: 6 to 26 over 8 samples at every corner, inside 2 to
       29. sparam prints it on the operating point (6 to 26). The unit current now tracks the
       need (R12 and the design notes). The trim yield over 40 samples is under R12.
   * - R4
     - The gain line-up lets the gain stage clip first, and an unloaded chain drives the
       -30 dBm tones past P1dB.
     - high
     - Gain stage at 4 mA (mirror 1:40) with a kit poly resistor across L1 that sets S21.
     - p1db prints the gain stage's least drain current at P1dB: 0.19 mA at ss_cold and
       0.36 mA at ss_hot, so the gain stage still conducts when the output stage compresses.
       ip3 gives 16.4 dBm at ss_hot and 16.0 dBm at ff_cold. S21 at ff_cold is 19.2 dB.
   * - R5
     - Cmid carries L2's tank current when d1 is tuned to ground, so M2 delivers much less
       RF current than M1.
     - medium
     - d1's tuning capacitor is across L2 (d1 to mid), and Cmid is 31 pF.
     - p1db prints the ratio of M2's to M1's RF current, measured across the equal Co2 and
       Co1: 0.94 at tt, 0.96 at ss_hot and 0.89 at ff_cold, after Cc2 was enlarged (design
       notes). The last is under 0.9 since the passband retune and stands on signoff/pending.
       akiden_output's own row gives 0.94 to 0.99 on the extracted cell.
   * - R6
     - Settling at ss_cold leaves part of the step at the decision when it comes one clock
       period after the code change.
     - medium
     - The comparator decides on the falling edge 150 ns after the code changes.
     - calib at ss_cold with 8 samples trims within 5.5 mV. The controller testbench cases at
       0.2 and 0.8 of a step pass, and its midpoint model settles with 25 ns, so a decision
       taken too early fails.
   * - R7
     - A transient at reltol 1e-3 puts error near -60 dBc on the IM3 bins, which moves OIP3
       by 1 to 1.5 dB.
     - medium
     - reltol 1e-5 or tighter, 4 ps or less, a second level at -36 dBm, and no figure unless
       the IM3 slope is 3 within 0.3.
     - ip3 runs at reltol 1e-6 and 2 ps at both levels. The slope is 2.98 to 3.03, and
       OIP3 at ss_hot is 16.4 dBm and at ff_cold 16.0 dBm. A run at 4 ps and 1e-5 agreed with
       1 ps within 0.3 dB. The check once withheld the figure, which led to the tub-diode
       artefact in the design notes.
   * - R8
     - CI time, with the planted faults and four analog configurations run one after
       another, came to about 38 minutes of wall time.
     - medium
     - Faults aimed at short rows, a short calib run, configurations started side by side.
     - The CI log prints its wall time: 1184 s on 8 cores in the last clean-clone run, with
       the five configurations started side by side by ``make signoff``. calib runs 1.7 us,
       slightly longer than the 1.6 us budgeted in *Akiden architecture* (Budgets).
   * - R9
     - Every bench tied the chip's vdd and vss to ideal board nodes. At ff_cold, 1 nH in both
       bond wires took S21 from 21.8 to 12.7 dB and K to -0.43 at 1.23 GHz.
     - high
     - Bond wires in akiden_top for vdd (1), vdd_pa (2), vss (2), vss_pa (3) and src (1),
       the output stage on its own supply and ground pads with damped MIM decoupling, and damped
       decoupling in the gain stage. L2, L3 and the output nodes over vss_pa shields, and M3
       in its own tub with its body on src (design notes).
     - Every bench feeds the board side of the bond wires. K is 1.13 to 1.23 (least at the
       10 GHz edge at every corner), abs(delta) at most 0.983, S21 15.0 to 19.2 dB, OP1dB 8.1
       to 9.5 dBm, OIP3 16.0 to 17.0 dBm and whole 14.9 to 19.1 dB. sparam prints where K and
       abs(delta) are worst (k_min_ghz, delta_max_ghz).
   * - R10
     - The code is held after start-up while the midpoint follows the supply and the
       temperature. Trimmed at ff_cold and held at 1.71 V and 85 C, mid was 49 mV low.
     - medium
     - A drift bench, ``make drift`` and a row of the sign-off run, and the rule to calibrate
       at every transmit enable (README). The unit current from a resistor (R12) lowered the
       drift per volt at ff_hot from 422 to 248 mV/V (244 mV/V with Rref inside the DAC).
     - drift at every corner: the worst held error is 137 mV (trimmed at ss_cold, held at
       1.89 V and 85 C), the drift 236 to 405 mV/V and 0.37 to 0.50 mV/K, and OP1dB at the
       worst held point 8.4 dBm or more.
   * - R11
     - The gain stage's load resistor was 1 um wide and carried 4.7 mA rms at the p1db
       bench's last step.
     - medium
     - 12 um wide for the first p1db steps, then 20 um wide for the steps to -2 dBm (R15),
       for at most 0.5 mA rms per um. Since the passband retune it is 110 ohm, 43 um long.
     - p1db prints load_rms_ma_um and load_rms_last_ma_um: at most 0.11 at P1dB and 0.26
       mA/um at the last step (ff_cold).
   * - R12
     - The trimmed code spread by about 2.5 codes at ff_cold over 8 samples, so code 29 was
       1.8 sigma away.
     - medium
     - A long-channel reference copy took the unit current's spread from 9.1% to 2.9%. That
       exposed ff_hot at code 30, so the unit current now comes from a resistor of Rdac's
       kind (design notes), and with R21 that resistor sits in the DAC beside Rdac.
     - ``make trim-yield``, calib with 40 samples at ss_cold, ff_cold and ff_hot (circuits of
       commit 7dfd15e): codes 6.33, 20.85 and 25.90 with sigmas 0.53, 0.36 and 0.30, so mean
       minus 3 sigma is 4.75 (ss_cold) and mean plus 3 sigma 26.8 (ff_hot). Midpoint errors
       -6.4 to 6.4 mV.
       akiden_dac's row holds the unit current's spread to 4.5% (1.8% at ss_cold).
   * - R13
     - The plan's comparator pair of 2.5 um2 gave about 10.4 mV at 3 sigma.
     - medium
     - An input pair of at least 8 um2 a device (32 um2 as drawn) and latch devices of
       2.4 um2.
     - akiden_comp's configuration: offset within 6 mV at 3 sigma over 40 samples on the
       extracted cell: -3.4 to 4.0 mV at ff_hot, the worst corner.
   * - R14
     - The model's gain-stage terms, gain_lift above all, were fitted on akiden_top driven from
       50 ohm into 50 ohm, the chain whose P1dB the model was judged against. With gain_lift at
       0 the model's P1dB was 1.6 to 2.1 dB low at every corner.
     - high
     - Every term comes from a block run. akiden_gain runs alone with Lg, its bond wires, L1
       and its mirror copy into a stand-in for the output stage's input, and the output stage's
       input admittance against drive comes from the output stage's own run. The gain stage is
       a compressing current source into its own load plus that admittance (design notes).
     - The model bench names in its log each deck it ran and the terms each fed, and none is
       akiden_top. model_p1db: 0.44, 0.44, 0.42, 0.38 and 0.38 dB (tt, ss_cold, ss_hot,
       ff_cold, ff_hot), the model always compressing first.
   * - R15
     - The p1db bench's last step, -6 dBm available, compressed the chain by only 1.04 dB at
       tt and 0.996 dB at ff with high resistors and capacitors, where it gave no figure.
     - medium
     - The steps run to -2 dBm available, at least 3 dB past the input P1dB at every corner and
       crossing, in the sign-off deck and the model bench alike. The load resistor was widened
       to 20 um for the higher last step (design notes).
     - p1db prints last_compression_db, judged by the project's row p1db_reach (at least 2 dB):
       3.6, 3.7, 3.2, 5.5 and 3.9 dB. The crossings reach 3.1 to 4.6 dB (datasheet), and the
       model's own last step compresses it by 3.4 to 4.7 dB (model bench).
   * - R16
     - No ratio that the bias set shared a centroid. The mirror's reference finger matched M1
       and M3 from 100 um and more away, and the DAC's diodes sat in a row in the mirror.
     - medium
     - akiden_mirror copies iref 1:1 in one common-centroid nfet row and pushes each copy out
       through one common-centroid pfet row, both with dummies, into a diode finger at the
       centre of the array it biases: inside M1's array in akiden_output (gate node bypassed to
       vss_pa) and inside M3's array in akiden_gain (in M3's tub, bypassed to src). The DAC's
       diodes sit at the centre of its sink grid (R21).
     - LVS matches uniquely for akiden_output, akiden_mirror and akiden_dac, and DRC is clean.
       akiden_mirror's rows stack_copy and gain_copy hold each copy within 0.9 to 1.1 of iref
       at mean plus and minus 3 sigma over 30 samples: 0.928 to 1.017 over tt, ss_cold and ff_hot. The datasheet gives every ratio
       with the array that holds it.
   * - R17
     - No planted fault was judged on a figure of the model, and the Rdac fault reran 40 calib
       samples one at a time, 1833 s of a 3930 s CI run.
     - medium
     - The Rdac fault aims at a row on the model's midpoint line. First that was the step per
       code at ff_hot. Since R29 it is the model's trimmed code at ff_hot, judged on model_mid,
       a command bench that fits the midpoint line alone from its DC sweep.
     - The faults check catches rdac_tenth_length on model_code_top: the model trims to code 31
       against at most 27 (ff_hot), with the step at 1.32 mV a code. The rerun is one DC sweep.
   * - R18
     - rf_in and rf_out had no bond wires. With 1 nH and 0.1 ohm on each, S11 in band at tt
       rose from -16.8 to -10.6 dB.
     - medium
     - akiden_top puts one bond wire on each RF pad, and the board's Lg fell from 4.3 to 3.2 nH
       with the input wire as part of the match. The model's block runs carry the same wires.
     - Every bench feeds the board side of the wires. The project's row s11_match (at most
       -15 dB at tt): -16.7 dB. The specification's S11 row (stretch, tt): met.
   * - R19
     - The passband sat below the band: S21 peaked at 1.87 to 2.00 GHz, 5 to 6 dB above the
       in-band gain, and fell by 0.9 dB across 2.40 to 2.48 GHz at every corner.
     - medium
     - The passband moved towards the band as far as drain efficiency, device stress and K
       allowed (R37, R38): L1 1.05 nH, a 5 ohm stopper at the output stage's input, Ct 0.6 pF
       and a 110 ohm gain-stage load. The peak and the flatness are stretch rows.
     - s21_peak (stretch, 2.36 to 2.52 GHz): 2.20, 2.13, 2.16, 2.16 and 2.26 GHz.
       s21_flatness (stretch, at most 0.5 dB): 0.61, 0.69, 0.64, 0.66 and 0.48 dB. Both are
       missed and stand on signoff/pending. S21 at 2.44 GHz is within 1.8 dB of its peak at
       every corner, against 5 to 6 dB before.
   * - R20
     - Low findings: the spur test checked the upper sideband only, the README described
       output_ratio with ideal inductors, whole drove its clock to the full supply while the
       supply still ramped, and the gain stage's MIMs were larger than the generator draws.
     - low
     - The spur tests take the worse sideband and the worst floor bin on either side, the
       README follows the decks, the clock's high level follows the supply, and the gain
       stage's capacitors are units of at most 28.9 um a side.
     - tests/test_measure_spur.py (test_worst_side, both orders); README's bench table;
       whole.sp and its clock include; spice/akiden_gain.spice.
   * - R21
     - Fed from a copy of iref, the DAC's unit current did not track the need, and carrying
       Rref's current from akiden_mirror would have made the step a ratio of two resistors
       100 um apart.
     - high
     - Rref moved into akiden_dac as twelve segments of Rdac's width, six on each side of
       Rdac in one row with dummies, and its ten diodes sit at the centre of the sink grid. The
       DAC takes nothing from akiden_mirror.
     - ``make trim-yield``: code mean minus 3 sigma 4.75 at ss_cold and mean plus 3 sigma 26.8
       at ff_hot (circuits of commit 7dfd15e, R35). akiden_dac's row unit_current_spread:
       sigma/mean 0.015, 0.018 and 0.012 (tt, ss_cold, ff_hot). Held drift at ff_hot 236 mV/V
       (drift bench).
   * - R22
     - With the off steering device's gate at 0 V, its drain on gout sits at vdd plus the RF
       swing, and its gate-drain voltage reaches 2.07 to 2.16 V in low gain at ff_cold, over
       the 1.95 V to which the kit's 1.8 V models hold.
     - medium
     - The off level is vdd/2 from a res_high_po divider (6 kohm from vdd and 6 kohm from the
       logic level), and device_stress_lo holds every RF device, the steered half included, to
       1.95 V at P1dB in low gain as device_stress does in high gain.
     - M4b's gate-drain voltage in low gain is at most 1.09 V at P1dB (ff_hot) and 1.38 V at
       the last step (ff_cold). device_stress_lo reads 1.60 to 1.77 V, set by M2, and
       device_stress 1.60 to 1.87 V (p1db and p1db_lo, CI run on commit 79b611b).
   * - R23
     - Ct alone cannot centre the output tanks, and the one retune tried lost K near 1.9 GHz,
       below the band, where rf_out's bond wire with Co1 and Co2 also resonates.
     - medium
     - Ct stays the fine tune (0.6 pF). The trials showed that gout's tank, not the output
       tanks alone, held the peak low, so L1 fell with the tanks' tuning. K is held by a 5 ohm
       stopper at the output stage's input, where the signal power is small, not by detuning.
       L2 and L3 stay at 2.8 nH: at 2.4 nH M2 passed 1.95 V at ff_cold (design notes).
     - K 1.19, 1.15, 1.16, 1.13 and 1.23, least at the 10 GHz edge at every corner, and at
       least 3.4 from 1.5 to 3 GHz (sparam). k_margin (stretch, at least 1.15) is missed at
       ff_cold.
   * - R24
     - The switching budget did not close with the cascode gate's own 9 kohm and 2 pF filter
       (75 to 115 ns after a high-to-low gain edge against 100 ns), and no filter makes both
       edges gentle.
     - low
     - Each steering gate is filtered by 3 kohm (two 6 kohm in parallel) with 2 pF, about 7 ns
       at tt, and the switching bench times both edges at every corner.
     - settle_to_lo 34.8 to 56.3 ns and settle_to_hi 14.5 to 22.9 ns against 100 ns;
       mid_excursion at most 1.41 mV against 10 mV (switching, CI run on commit 79b611b). The
       edge into low gain took about 6.4 time constants at tt, more than the 4 to 5 estimated.
   * - R25
     - The model's low-gain P1dB is the gain stage's own knee, which the high-gain fit leaves
       loose, so a step applied ahead of the high-gain knee would report the wrong P1dB.
     - medium
     - In low gain the gain stage's gain, saturation and smoothness come from its own block
       run in that mode, stepped at least 3 dB past its own P1dB, and model_p1db_lo holds the
       model's low-gain P1dB within 1 dB of the transistors'.
     - model_p1db_lo 0.01 to 0.59 dB (model, CI run on commit 79b611b). The premise did not
       hold on transistors: M3 goes class AB and the output stage still compresses first in
       low gain (OP1dB 8.3 to 9.1 dBm against 8.2 to 9.6 in high gain), so the model's
       low-gain P1dB is set mostly by the output stage's terms. The gain stage's own low-gain
       knee lies 7 to 9 dB past the chain's, where M3's Vds in its block run exceeds 1.95 V
       (signoff/pending, model_lo_knee_range).
   * - R26
     - CI did not close at 30 minutes with the low-gain benches and the faults run one at a
       time after the spec.
     - medium
     - akiden's configuration runs on 8 jobs; the low-gain S-parameters share the sparam
       deck and its trim; ip3_lo is judged at ss_cold and ss_hot, which a run at all five
       corners showed to bind; the steering fault aims at dump_share_lo on sparam's operating
       point; the Rdac fault reruns one model_mid run.
     - The clean-clone run on commit 79b611b took 1313 s of wall time: akiden's spec 1252 s on
       8 jobs and its faults 10 s, the steering fault caught at all five corners.
   * - R27
     - The diode fingers did not set the ratios drawn. Each sat at its own Vgs while its array's
       drain sat at mid (M1) or at vdd less M4's Vgs (M3), at L 0.15 um. M1 ran 61.8 to 73.7
       times its diode against 60 and M3 40.5 to 57.1 against 40, and the supply reached about
       13.9 mA at ff_hot, while the comments said 1:60 and 1:40.
     - medium
     - Md1 is 13.7 um, which centres M1's current over the corners, and a row of the
       project's own holds M1's current over Md1's within 53 to 67 at every corner on the
       trimmed operating point. Md3 is 11.7 um, for 4.0 mA at ss_cold, and the supply current
       with RF off is held to 14 mA at every corner (R32). The cells' comments and the
       datasheet give the as-built ratios.
     - m1_ratio (sparam): 58.4, 53.5, 55.2, 64.0 and 66.6 (tt, ss_cold, ss_hot, ff_cold,
       ff_hot). idd_corners: 11.2, 9.8, 10.4, 12.5 and 13.3 mA. The margin of m1_ratio is about
       1% at each end (design notes).
   * - R28
     - The p1db steps drive the output devices past 1.95 V at the fast corners (M2 2.16 V
       peak Vds at ff_cold on the schematic), and the model's output-stage terms were fitted
       partly from that region.
     - medium
     - The model's output-stage run prints the peak Vds and Vgd of M1 and M2 at every step,
       and its terms are fitted only over the steps that keep all four within 1.95 V. p1db
       prints the peak Vds and Vgd of M1 to M4 at P1dB and at its last step, the project's row
       device_stress holds the largest at P1dB to 1.95 V at every corner, and the datasheet
       gives the input at which the first device reaches 1.95 V.
     - device_stress: 1.74, 1.67, 1.60, 1.87 and 1.76 V, M2's Vds at every corner. The limit
       is reached at -7.4 dBm available at ff_cold (1.2 dB past the input P1dB) and -3.7 dBm
       at ff_hot, and above the last step elsewhere. The model's fit keeps 12 of 14 steps at
       tt, 13 at ss_cold and ss_hot, 10 at ff_cold and 11 at ff_hot (fit_log.txt).
       model_p1db stays met (R34).
   * - R29
     - The model's step rows rested on a stale premise. The step is largest at the fast
       corners, not the hot ones, and the range row bounded only the step, so a slip that
       raised the need or moved mid at code 0 passed it. The datasheet printed both rows as one
       and tagged DC points on the extracted cells as model.
     - low
     - The quantisation row moved to the fast corners and the range rows judge the model's
       trimmed code (R34). The Rdac slip aims at the top one. The datasheet gives the model's
       rows apart and tags the midpoint step by its source.
     - model_mid's rows and the faults check (R17, R34).
   * - R30
     - The pending row on the DAC's step error was not true. The plan's line is absolute,
       6.3 mV, and the built DAC's step error is about 2.4 mV at ss_cold.
     - low
     - The row left signoff/pending.
     - signoff/pending holds only the kit's standard-cell junctions.
   * - R31
     - The copy to Md1 had no isolating resistor, so the mirror's pfet drains put their well
       capacitance from vdd onto vss_pa through Cd1, across the domains of R9. akiden_core had
       no wire loads on the copies' routes.
     - low
     - XRiso, 3.3 kohm of res_high_po, sits ahead of Md1's bypassed node as it does ahead of
       Md3's. akiden_core carries 40 fF and 30 fF on the two routes. mirror_copy's stand-ins
       are the kit's res_high_po.
     - sparam at every corner: K 1.19, 1.15, 1.16, 1.13 and 1.23, least at the 10 GHz edge
       everywhere. akiden_mirror's copy rows hold 0.931 to 1.015 (stack) and 0.928 to 1.017
       (gain) with the resistors in place.
   * - R32
     - No sizing or lower vcas brings M3's ratio within a band like 36 to 44, because both
       shift every corner alike, and a replica stack needs 1.715 V at ss_cold.
     - high
     - M3 gets no ratio row. Its diode keeps ss_cold at the gain stage's 4 mA, and idd is held
       to 14 mA at every corner.
     - idd_corners (R27). M3 runs 41.5 to 58.3 times its diode, 4.04 to 5.94 mA (sparam,
       datasheet).
   * - R33
     - A cascoded diode with a level shift has no room at ss_cold and 1.71 V, and with a
       series resistor in the copy's path none at all. Built with a follower it had 16 to 23
       degrees of phase margin.
     - high
     - Not built. No remedy for M3 that holds at 1.71 V and ss_cold was found.
     - none
   * - R34
     - The quantisation row did not hold its budget line. The half-unit is 0.45 to 0.47 of a
       step, so the held error reaches 0.55 of a step, 11.5 mV at the row's 21 mV.
     - low
     - model_quantisation judges the larger of the half-unit and the step less the half-unit,
       at most 10.5 mV at ff_cold and ff_hot. model_code_top and model_code_bottom hold the
       model's trimmed code to at most 27 at ff_hot and at least 4 at ss_cold, derived beside
       the rows from the trim yield. The model's P1dB is compared with the transistors' at the
       chain's own trimmed code.
     - model_quantisation 4.95 and 5.14 mV (ff_cold, ff_hot). Model code 26 at ff_hot and 6
       at ss_cold. model_p1db 0.44, 0.44, 0.42, 0.38 and 0.38 dB, the model and the chain at
       one code at every corner.
   * - R35
     - Centring the stack raises the code that ff_hot needs, from 25 to about 27.
     - medium
     - The DAC's range was checked again on the new bias, and needs no change.
     - ``make trim-yield`` on the circuits of commit 7dfd15e: code mean minus 3 sigma 4.75 at
       ss_cold, mean plus 3 sigma 26.8 at ff_hot, inside 2 to 29.
   * - R36
     - The CI budget had no margin left for the RF line-up and the gain step.
     - medium
     - The budget is rebuilt from report.json after each addition (the README gives the table
       of checks and benches). The bias rows added here cost seconds (idd at five corners, model_mid at three),
       and the Rdac fault now reruns a DC sweep instead of a model run.
     - The clean-clone run on commit 648ad0c took 1184 s of wall time: akiden's spec 1110 s
       on 8 jobs (138 CPU minutes), akiden_comp's 562 s beside it, and akiden's faults 20 s.
       ip3 took 226 to 249 s a corner, model 224 to 268 s, whole 160 to 257 s and p1db 144 to
       156 s. The RF line-up added figures to sparam and p1db and no run (README). With the
       gain step's 12 runs the clean-clone run on commit 79b611b took 1313 s, akiden's spec
       1252 s (R26).
   * - R37
     - Smaller L2 and L3 alone left S21 peaking at 2.11 to 2.16 GHz and K below zero near
       1.93 GHz. About 74 ohm across each output tank centred the band, but took drain
       efficiency at P1dB from 45% to 18%.
     - high
     - No resistor across the output tanks. L1 falls with the tanks' tuning, and the project's
       row drain_eff_corners holds drain efficiency at P1dB to at least 35% at every corner.
     - drain_eff_corners: 46.1, 47.5, 43.4, 45.3 and 41.1%. The retunes tried, with their S21,
       peak, flatness, K, OP1dB and efficiency, are in the design notes and the datasheet.
   * - R38
     - Damping where the signal power is small did not centre the band with the efficiency
       kept. A 12 ohm stopper centred it with 25 to 28% efficiency and S21 at 11.9 dB at
       ss_hot, and a 10 ohm stopper kept 33 to 37% but peaked at 2.20 to 2.32 GHz.
     - high
     - The order of the rows is: the specification's rows and K with the whole package, drain
       efficiency, device stress, and only then the passband. A lighter gain-stage load (110
       ohm) keeps gout's swing with the smaller L1, so the output stage, not M3, compresses
       first. A centred band with the efficiency kept needs a change to the output stage
       (narrower devices or neutralised Cgd), which the design notes sketch.
     - Every binding row is met at every corner (README). The best trial with the efficiency
       row met peaked at 2.21 to 2.33 GHz and left 35.8% at ff_hot and 1.94 V at ff_cold, so the
       built tuning keeps margin instead (peak 2.13 to 2.26 GHz, 41.1% and 1.87 V).
