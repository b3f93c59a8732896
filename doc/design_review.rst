Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. Each fault they could show is listed below with the fix that went
into the plan and the test or run that covers it. The results quoted are from the sign-off run
named in the README, on the schematic (no block is drawn yet).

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
       junctions to vdd. calib at ss_cold and ff_hot with 8 samples trims within 6.9 mV.
       LVS of the drawn cell and the extracted calib runs are open (the cell is not drawn).
   * - R2
     - "mid above vdd/2 keeps the bit" leaves the midpoint 0 to 1 whole step above vdd/2,
       one-sided, which at the slow and hot corner reached the limit.
     - high
     - A half-unit sink in the DAC, switched on by done, holds mid(code + 1/2). The RF
       benches' operating-point trim switches it on too.
     - The controller testbench places the trim point 0.05, 0.2, 0.8 and 0.95 of a step above
       code boundaries and checks the held point is within half a step: no failure. calib at
       ss_hot with 8 samples: mid_error at most 6.9 mV over all corners and samples.
   * - R3
     - The trim range is short at ff_hot, because the need is vdd/2 - vb1, not the drop the
       plan had sized.
     - high
     - Range sized from vdd/2 - Vgs2 at every corner, with an always-on offset sink plus 31
       steps.
     - sparam prints the trimmed code: 4, 8, 14, 23 and 22 at ss_cold, ss_hot, tt, ff_cold
       and ff_hot, inside 2 to 29. A DC bisection of vg2 at every corner is in the design
       notes. The crossing ff, 85 C, 1.71 V is not run yet.
   * - R4
     - The gain line-up lets the gain stage clip first, and an unloaded chain drives the
       -30 dBm tones past P1dB.
     - high
     - Gain stage at 4 mA (mirror 1:40) with a kit poly resistor across L1 that sets S21.
     - p1db prints the gain stage's least drain current (about 1 mA at P1dB at tt, so the
       gain stage is still conducting when the output stage compresses). S21 at ff_cold is
       21.4 dB. ip3 gives no figure yet (see the pending list).
   * - R5
     - Cmid carries L2's tank current when d1 is tuned to ground, so M2 delivers much less
       RF current than M1.
     - medium
     - d1's tuning capacitor is across L2 (d1 to mid), and Cmid is 31 pF.
     - p1db prints the ratio of M2's to M1's RF drain current: 0.91 at tt.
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
     - ip3 runs at reltol 1e-6 and 2 ps, since 4 ps at 1e-5 still moved IM3 by 7 dB at tt.
       The slope check withholds the figure at every corner for now (slope -0.44 at tt).
   * - R8
     - CI time, with the planted faults and four analog configurations run one after
       another, came to about 38 minutes of wall time.
     - medium
     - Faults aimed at short rows, calib limited to 1.7 us, configurations started side by
       side.
     - The CI log prints its wall time. The spec check of the sign-off run took 484 s on
       8 cores. No fault or analog configuration exists yet.
