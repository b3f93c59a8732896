Design review
=============

The architecture plan (*Akiden architecture*) was reviewed before design work by reviewers who
had no part in it and who worked concrete cases through it. Each fault they could show is
listed below with the fix that went into the plan and the test or run that covers it. The
results quoted are from the sign-off run named in the README, on the schematic (no block is
drawn yet).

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
     - The schematic of akiden_output has M1's body on vss and M2's on mid, with the tub's
       junction capacitance to vdd. calib at ss_cold and ff_hot with 8 samples trims within
       5.9 and 7.6 mV. LVS of the drawn cell and the extracted calib runs are open, because
       the cell is not drawn yet.
   * - R2
     - "mid above vdd/2 keeps the bit" leaves the midpoint 0 to 1 whole step above vdd/2,
       one-sided, which at the slow and hot corner reached the limit.
     - high
     - A half-unit sink in the DAC, switched on by done, holds mid(code + 1/2). The RF
       benches' operating-point trim switches it on too.
     - The controller testbench places the trim point 0.05, 0.2, 0.8 and 0.95 of a step above
       code boundaries and checks the held point is within half a step: no failure. calib at
       ss_hot with 8 samples: at most 6.4 mV, and 7.6 mV over all corners and samples.
   * - R3
     - The trim range is short at ff_hot, because the need is vdd/2 - vb1, not the drop the
       plan had sized.
     - high
     - Range sized from vdd/2 - Vgs2 at every corner, with an always-on offset sink plus 31
       steps. Here the smallest need (ss_cold) is only about five steps, so the offset sink
       sized to nothing and was left out (design notes), and the unit devices were enlarged
       for the spread at the top.
     - calib prints the trimmed code: 3 to 28 over 8 samples at every corner, inside 2 to
       29. sparam prints it on the operating point (5 to 25). A DC bisection of vg2 at every
       corner is in the design notes. The crossing ff, 85 C, 1.71 V trims to code 19.
   * - R4
     - The gain line-up lets the gain stage clip first, and an unloaded chain drives the
       -30 dBm tones past P1dB.
     - high
     - Gain stage at 4 mA (mirror 1:40) with a kit poly resistor across L1 that sets S21.
     - p1db prints the gain stage's least drain current at P1dB: 0.90 mA at ss_cold and
       1.23 mA at ss_hot, so the gain stage still conducts when the output stage compresses.
       ip3 gives 16.8 dBm at ss_hot and 14.9 dBm at ff_cold. S21 at ff_cold is 21.8 dB.
   * - R5
     - Cmid carries L2's tank current when d1 is tuned to ground, so M2 delivers much less
       RF current than M1.
     - medium
     - d1's tuning capacitor is across L2 (d1 to mid), and Cmid is 31 pF.
     - p1db prints the ratio of M2's to M1's RF drain current: 1.02 at tt, 1.04 at ss_hot
       and 0.97 at ff_cold, after Cc2 was enlarged (design notes). S21 at ff_cold is 21.8 dB.
   * - R6
     - Settling at ss_cold leaves part of the step at the decision when it comes one clock
       period after the code change.
     - medium
     - The comparator decides on the falling edge 150 ns after the code changes.
     - calib at ss_cold with 8 samples trims within 6.9 mV. The controller testbench cases at
       0.2 and 0.8 of a step pass, and its midpoint model settles with 25 ns, so a decision
       taken too early fails.
   * - R7
     - A transient at reltol 1e-3 puts error near -60 dBc on the IM3 bins, which moves OIP3
       by 1 to 1.5 dB.
     - medium
     - reltol 1e-5 or tighter, 4 ps or less, a second level at -36 dBm, and no figure unless
       the IM3 slope is 3 within 0.3.
     - ip3 runs at reltol 1e-6 and 2 ps at both levels. The slope is 2.86 to 2.98, and
       OIP3 at ss_hot is 16.8 dBm and at ff_cold 14.9 dBm. A run at 4 ps and 1e-5 agreed with
       1 ps within 0.3 dB. The check once withheld the figure, which led to the tub-diode
       artefact in the design notes.
   * - R8
     - CI time, with the planted faults and four analog configurations run one after
       another, came to about 38 minutes of wall time.
     - medium
     - Faults aimed at short rows, a short calib run, configurations started side by side.
     - The CI log prints its wall time: 129 to 159 s on 8 cores in the last three clean-clone
       runs, 110 to 134 s of it in the spec check (report.json). calib runs 1.7 us, slightly longer than the 1.6 us
       budgeted in *Akiden architecture* (Budgets). No fault or analog configuration exists yet.
