Akiden datasheet
================

Akiden is a 2.4 GHz driver amplifier on SKY130 with a start-up trim of its output stack. A
cascode gain stage drives a current-reuse output stage into 50 ohm, and after reset a
successive-approximation controller sets a 5-bit DAC so that the stack's midpoint sits at half
the supply. The README gives the block diagram, the bench list and how to run everything.

Every figure below is tagged by the netlist that made it:

* **extracted**: the output stage, mirror, DAC and comparator are their extracted layouts
  (capacitance only), the gain stage is its schematic with estimated wire loads, and the
  package bond wires sit between the board and the chip. signoff itself labels these runs
  schematic, because the gain stage is not drawn.
* **schematic**: every block is its schematic.
* **model**: the Verilog-A model, with its terms fitted from block runs at the same corner.

Unless a table names another run, a figure comes from the sign-off run of CI on commit 648ad0c (``make signoff`` from ``.ci/run`` on a clean clone).

Pins
----

=======  =========  ==================================================================
Pin      Direction  Description
=======  =========  ==================================================================
vdd      supply     1.71 to 1.89 V for the gain stage, bias, DAC, comparator and logic
vdd_pa   supply     1.71 to 1.89 V for the output stage alone
vss      supply     ground and substrate
vss_pa   supply     the output stage's ground
src      ground     M3's source, through the 1 nH degeneration bond wire to board ground
rf_in    input      50 ohm source, through the board inductor Lg (3.2 nH) and 1 bond wire
rf_out   output     50 ohm load, AC coupled on chip, 1 bond wire
iref     input      100 uA reference current into the mirror
clk      input      10 MHz calibration clock
rst_n    input      active-low reset; the calibration starts at its release
done     output     high once the trim code is held
=======  =========  ==================================================================

Operating conditions
--------------------

===========================  ===================================================
Condition                    Value
===========================  ===================================================
Supply                       1.71 to 1.89 V (1.8 V typical)
Temperature                  -40 to 85 C (27 C typical)
Band                         2.40 to 2.48 GHz, figures at 2.44 GHz
Source and load              50 ohm
Reference current            100 uA, with 500 kohm of source resistance
Clock                        10 MHz, driven through 50 ohm with 1 ns edges
===========================  ===================================================

The sign-off corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss devices, high resistors
and capacitors, 1.71 V at -40 and 85 C), and ff_cold and ff_hot (ff devices, low resistors
and capacitors, 1.89 V at -40 and 85 C).

Results at every corner
-----------------------

The table gives each row of the specification at every corner, as in the README. Rows judged
over mismatch give the worst of 8 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - S21 at 2.44 GHz (dB)
     - at least 12
     - extracted
     - 16.3
     - 16.0
     - 15.0
     - 19.2
     - 16.8
   * - Output P1dB at 2.44 GHz (dBm)
     - at least 0
     - extracted
     - 9.0
     - 8.8
     - 8.1
     - 9.5
     - 8.8
   * - OIP3, -30 dBm tones at 2.42 and 2.46 GHz (dBm)
     - at least 9
     - extracted
     - 17.0
     - 16.4
     - 16.4
     - 16.0
     - 16.5
   * - Rollett K, least from 0.1 to 10 GHz
     - above 1
     - extracted
     - 1.19
     - 1.15
     - 1.16
     - 1.13
     - 1.23
   * - Rollett abs(delta), greatest from 0.1 to 10 GHz
     - below 1
     - extracted
     - 0.981
     - 0.978
     - 0.978
     - 0.983
     - 0.983
   * - Midpoint error after trim, 8 samples (mV)
     - at most 50
     - extracted
     - 7.5
     - 5.5
     - 5.0
     - 5.7
     - 5.2
   * - Clock cycles from reset release to done, 8 samples
     - at most 16
     - extracted
     - 13
     - 13
     - 13
     - 13
     - 13
   * - Midpoint error before trim, 8 samples (mV)
     - reported
     - extracted
     - 24
     - 76
     - 19
     - 55
     - 103
   * - Whole circuit, controller as kit cells, gain after calibration (dB)
     - at least 12
     - extracted
     - 16.2
     - 16.0
     - 14.9
     - 19.1
     - 16.7
   * - OP1dB at the worst held point of supply and temperature (dBm)
     - at least 0
     - extracted
     - 8.8
     - 9.0
     - 8.6
     - 8.5
     - 8.4
   * - Worst held midpoint error over supply and temperature (mV)
     - reported
     - extracted
     - 64
     - 137
     - 61
     - 51
     - 90
   * - Supply current, RF off (mA)
     - at most 14
     - extracted
     - 11.2
     -  
     -  
     -  
     -  
   * - Output-stage drain efficiency at P1dB (%)
     - at least 15 (stretch)
     - extracted
     - 46.1
     -  
     -  
     -  
     -  
   * - S11, greatest from 2.40 to 2.48 GHz (dB)
     - at most -10 (stretch)
     - extracted
     - -16.7
     -  
     -  
     -  
     -  
   * - Model P1dB against the transistors (dB)
     - at most 1
     - model against extracted
     - 0.44
     - 0.44
     - 0.42
     - 0.38
     - 0.38
   * - Controller testbench failures, unknowns after reset
     - 0, 0
     - RTL
     - 0, 0
     -  
     -  
     -  
     -  
   * - Controller in the stock flow: violations, worst setup and hold slack (ns)
     - 0, above 0, above 0
     - routed sky130hd
     - 0, 9.48, 0.159
     -  
     -  
     -  
     -  


Rows of the project's own sit beside them in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Output-stage drain efficiency at P1dB, every corner (drain_eff_corners, %)
     - at least 35
     - extracted
     - 46.1
     - 47.5
     - 43.4
     - 45.3
     - 41.1
   * - Largest peak Vds or Vgd of M1 to M4 at P1dB (device_stress, V)
     - at most 1.95
     - extracted
     - 1.74
     - 1.67
     - 1.60
     - 1.87
     - 1.76
   * - S11 from 2.40 to 2.48 GHz with the RF pad wires (s11_match, dB)
     - at most -15 at tt
     - extracted
     - -16.7
     -  
     -  
     -  
     -  
   * - Frequency of peak S21 (s21_peak, GHz)
     - 2.36 to 2.52 (stretch)
     - extracted
     - 2.20
     - 2.13
     - 2.16
     - 2.16
     - 2.26
   * - Variation of S21 across 2.40 to 2.48 GHz (s21_flatness, dB)
     - at most 0.5 (stretch)
     - extracted
     - 0.61
     - 0.69
     - 0.64
     - 0.66
     - 0.48
   * - Rollett K with margin (k_margin)
     - at least 1.15 (stretch)
     - extracted
     - 1.19
     - 1.15
     - 1.16
     - 1.13
     - 1.23
   * - M1's current over its diode finger's, trimmed operating point (m1_ratio)
     - 53 to 67
     - extracted
     - 58.4
     - 53.5
     - 55.2
     - 64.0
     - 66.6
   * - Supply current, RF off, every corner (idd_corners, mA)
     - at most 14
     - extracted
     - 11.2
     - 9.79
     - 10.4
     - 12.5
     - 13.3
   * - Compression at the p1db bench's last step (p1db_reach, dB)
     - at least 2
     - extracted
     - 3.6
     - 3.7
     - 3.2
     - 5.5
     - 3.9
   * - Held quantisation of the model's midpoint line (model_quantisation, mV)
     - at most 10.5
     - model's line, from extracted DC points
     -  
     -  
     -  
     - 4.95
     - 5.14
   * - Model's trimmed code (model_code_top, model_code_bottom)
     - at most 27 at ff_hot, at least 4 at ss_cold
     - model's line, from extracted DC points
     -  
     - 6
     -  
     -  
     - 26


The passband's stretch rows are missed, and signoff/pending carries them (S-parameters and
passband, below).

The model's rows on its midpoint line are explained with the model (Behavioural model).

Main curves
-----------

.. image:: p1db_corners.png

.. image:: sparam.png

.. image:: model_mid.png

.. image:: calibration_tt.png

The compression curves with the largest device voltage at each step (p1db bench, extracted),
the S-parameters at tt and S21 at every corner (sparam bench, extracted) come from the sign-off
run of CI on commit 648ad0c (``make signoff`` from ``.ci/run`` on a clean clone), and the
calibration waveform from its whole bench at tt (extracted, the controller as kit cells).
doc/plots.py draws the three from that run's folder (``make plots``). The dashed line is the
1.95 V to which the kit's 1.8 V models hold. The midpoint plot gives the model's fitted line
and the transistors' DC points at every code with the half-unit on (``make model-plots``, from
the model bench's runs of ``make model-records``).

Line-up at P1dB
---------------

These come from the p1db bench. The gain stage's least drain current shows that the gain stage
still conducts when the output stage compresses, and the current ratio shows that M2 carries
its share of the load current.

============================================  =====  =======  ======  =======  ======
Figure                                        tt     ss_cold  ss_hot  ff_cold  ff_hot
============================================  =====  =======  ======  =======  ======
Small-signal gain, transient (dB)             16.2   16.0     15.0    19.2     16.8
Drain efficiency at P1dB (%)                  46.1   47.5     43.4    45.3     41.1
Input P1dB, available power (dBm)             -6.2   -6.2     -5.8    -8.7     -7.0
Gain stage's least drain current (mA)         0.33   0.19     0.36    0.91     0.81
M2 to M1 RF current, across Co1 and Co2       0.94   0.96     0.96    0.89     0.92
Gain load at P1dB (mA rms per um)             0.10   0.09     0.07    0.11     0.11
Gain load at the last step (mA rms per um)    0.18   0.16     0.13    0.26     0.20
Compression at the last step (dB)             3.6    3.7      3.2     5.5      3.9
IM3 below each tone at -30 dBm (dBc)          61.3   60.4     62.4    53.4     59.2
Trim code on the operating point              18     6        14      21       26
============================================  =====  =======  ======  =======  ======

The gain stage's load resistor is held to 0.5 mA rms per um of width at the last step of the
p1db bench (*Akiden architecture*, Gain stage and passives). M2's share of the load current is
0.89 at ff_cold, under the 0.9 that the plan's line-up aims for (no row judges it in the whole
circuit). Since the retune the two drains see slightly different loads there, and the output
stage alone still gives 0.936 (akiden_output's row, Drawn cells).

S-parameters and passband
-------------------------

The sparam bench trims on the operating point and sweeps 0.1 to 10 GHz with 50 ohm ports on
the board side of the RF pad bond wires. S21 peaks below the band at every corner. The peak and
the flatness are stretch rows, moved towards the band only as far as drain efficiency, device
stress and K allowed (design notes, Passband below the band, and the retunes tried).

============================================  =====  =======  ======  =======  ======
Figure (extracted)                            tt     ss_cold  ss_hot  ff_cold  ff_hot
============================================  =====  =======  ======  =======  ======
S21 at 2.44 GHz (dB)                          16.3   16.0     15.0    19.2     16.8
Peak of S21 (dB)                              17.4   17.8     16.4    20.6     17.4
Frequency of the peak (GHz)                   2.20   2.13     2.16    2.16     2.26
S21 across 2.40 to 2.48 GHz, max - min (dB)   0.61   0.69     0.64    0.66     0.48
S11 in band, greatest (dB)                    -16.7  -14.8    -13.0   -23.1    -20.9
S22 in band, greatest (dB)                    -6.8   -6.4     -6.1    -8.0     -8.4
Rollett K, least (at 10 GHz)                  1.19   1.15     1.16    1.13     1.23
Rollett abs(delta), greatest (at 0.1 GHz)     0.981  0.978    0.978   0.983    0.983
============================================  =====  =======  ======  =======  ======

The retunes tried, at the five corners, and what each cost (ranges over the corners; the
design notes give the flatness and K as well):

==============================================================  ============  ============  ===========  ============
Retune                                                          S21 (dB)      Peak (GHz)    OP1dB (dBm)  Drain eff. (%)
==============================================================  ============  ============  ===========  ============
As drawn, L1 1.8 nH, Ct 0.75 pF, 85 ohm load, no stopper        15.8 to 19.1  1.93 to 2.03  8.5 to 9.7   44.4 to 48.0
L1 0.9 nH, 8 ohm stopper, Ct removed                            15.2 to 18.1  2.26 to 2.39  7.5 to 9.1   28.1 to 35.0
L1 1.05 nH, 8 ohm stopper, Ct removed                           15.6 to 18.4  2.20 to 2.32  7.8 to 9.5   29.8 to 36.9
L1 0.9 nH, 6.5 ohm stopper, Ct 0.25 pF, 110 ohm load            15.5 to 18.7  2.25 to 2.37  8.0 to 9.4   34.5 to 43.4
L1 1.0 nH, 6.5 ohm stopper, Ct 0.25 pF, 110 ohm load            15.9 to 18.9  2.21 to 2.33  8.2 to 9.6   35.8 to 44.5
L1 1.05 nH, 5 ohm stopper, Ct 0.4 pF, 110 ohm load (drawn)      15.9 to 19.9  2.18 to 2.30  8.2 to 9.8   39.2 to 47.4
The same with L2 = L3 2.4 nH and Ct 0.6 pF                      15.9 to 20.0  2.19 to 2.32  8.3 to 9.9   38.4 to 46.4
As built: L1 1.05 nH, 5 ohm stopper, Ct 0.6 pF, 110 ohm load    15.0 to 19.2  2.13 to 2.26  8.1 to 9.5   41.1 to 47.5
==============================================================  ============  ============  ===========  ============

L2 and L3 are 2.8 nH in every retune but one, and Lg 3.2 nH from the second on. At 2.4 nH M2's
Vds at P1dB reached 1.98 V at ff_cold, over the stress row. The earlier check of
the plan put about 74 ohm across each output tank, which centred the band and took the drain
efficiency at P1dB to 18% (design review, R37). Every row
but the last ran on copies of the decks (design notes), the last is the CI run.
``make touchstone`` writes these S-parameters as one S2P file a corner (README).

Device stress and overdrive
---------------------------

p1db takes the largest magnitude of each RF device's drain-source and gate-drain voltage over
each 5 ns step, settling included, and gives it at P1dB (between the two steps about the 1 dB
point) and at the last step, -2 dBm available. A row of the project's own holds the largest at
P1dB to 1.95 V at every corner, the range to which the kit's 1.8 V models hold (SkyWater PDK
documentation, Device details, 1.8V NMOS FET).

======================  =====  =======  ======  =======  ======
Peak at P1dB (V)        tt     ss_cold  ss_hot  ff_cold  ff_hot
======================  =====  =======  ======  =======  ======
M1 Vds                  1.70   1.64     1.56    1.81     1.72
M1 Vgd                  1.24   1.12     1.10    1.30     1.30
M2 Vds                  1.74   1.67     1.60    1.87     1.76
M2 Vgd                  1.29   1.15     1.14    1.35     1.34
M3 Vds                  1.22   1.04     1.09    1.31     1.38
M3 Vgd                  0.63   0.52     0.51    0.67     0.84
M4 Vds                  0.93   0.99     0.92    0.91     0.86
M4 Vgd                  0.29   0.29     0.27    0.24     0.26
======================  =====  =======  ======  =======  ======

======================  =====  =======  ======  =======  ======
Peak at the last step   tt     ss_cold  ss_hot  ff_cold  ff_hot
======================  =====  =======  ======  =======  ======
M1 Vds                  1.88   1.80     1.72    2.10     1.97
M1 Vgd                  1.65   1.52     1.46    1.90     1.76
M2 Vds                  1.93   1.83     1.76    2.16     2.02
M2 Vgd                  1.72   1.57     1.51    1.98     1.82
M3 Vds                  1.36   1.15     1.19    1.62     1.59
M3 Vgd                  0.84   0.87     0.73    0.99     1.10
M4 Vds                  1.05   1.14     1.03    1.11     0.97
M4 Vgd                  0.55   0.56     0.50    0.64     0.53
======================  =====  =======  ======  =======  ======

M2's drain-source voltage is the first to reach 1.95 V. The overdrive limit is the available
input power at which it does, interpolated between steps:

============================================  =========  =========  =========  =======  =======
Overdrive limit                               tt         ss_cold    ss_hot     ff_cold  ff_hot
============================================  =========  =========  =========  =======  =======
Input at which a device reaches 1.95 V (dBm)  above -2   above -2   above -2   -7.4     -3.7
Past the input P1dB (dB)                      above 4.2  above 4.2  above 3.8  1.2      3.3
============================================  =========  =========  =========  =======  =======

At tt and the slow corners no step of the bench reaches 1.95 V, so the limit lies above its
last step. At ff_cold the devices leave the models' range only 1.2 dB past the input P1dB, so
in use the drive should stay within 1 dB of compression at the fast corners. With the code held
at the worst point of supply and temperature (drift bench), the largest voltage at P1dB is
1.86 V (M1's Vds, trimmed at ss_cold and held at 1.89 V and 85 C).

Current budget
--------------

The idd bench trims, runs 300 ns with the clock on and RF off, and takes the mean currents over
the last 200 ns (extracted). The output stage's current is that of its two bond wires and
the gain stage's is M3's drain current. The rest of the core pad carries the mirror (its two
100 uA copies, each drawn twice from vdd through its pfet diode and its pfet output), the DAC
with its own reference, the comparator and the clock buffer, and the reference is the 100 uA
into iref with its 500 kohm. The specification states the supply current at tt, and a row of
the project's own holds it to the same 14 mA at every corner.

=========================================  =====  =======  ======  =======  ======
Branch (mA)                                tt     ss_cold  ss_hot  ff_cold  ff_hot
=========================================  =====  =======  ======  =======  ======
Output stage (vdd_pa)                      5.84   5.21     5.49    6.42     6.79
Gain stage (M3)                            4.78   4.04     4.39    5.52     5.94
Mirror, DAC, comparator                    0.470  0.432    0.451   0.494    0.509
Reference current into iref                0.102  0.102    0.102   0.102    0.102
Total (idd and idd_corners)                11.20  9.79     10.43   12.54    13.34
=========================================  =====  =======  ======  =======  ======

Noise figure
------------

The noise bench trims on the operating point and runs .noise at 2.44 GHz with noiseless 50 ohm
terminations. The noise figure is 1 + v_n^2 / (4 k T 50) with v_n the input-referred density
and T = 290 K. It is an estimate: ngspice has no periodic noise analysis, so the comparator
is idle with its clock low and its switching noise on mid is missing. The poly resistors do
make noise in this run (the gain stage's load resistor gives 7 to 12% of the output noise).

==================================  =======  =======  =======  =======  =======
Figure (extracted)                  tt       ss_cold  ss_hot   ff_cold  ff_hot 
==================================  =======  =======  =======  =======  =======
Noise figure, estimate (dB)         3.12     2.87     4.45     1.68     3.12   
Trim code                           18       6        14       21       26     
==================================  =======  =======  =======  =======  =======

These come from ``signoff sim signoff/akiden.toml noise`` at the five corners on the circuits of
commit 648ad0c. No row judges the noise bench, so the sign-off run does not run it. The retune
raised the estimate by 0.1 to 0.5 dB against the earlier tuning.

Clock spur
----------

``make spur`` runs the whole circuit at tt with the controller as its synthesised kit cells.
Reset is released at 25 ns, the calibration ends after 13 cycles, and the 10 MHz clock keeps
running through the comparator and the controller while a -30 dBm tone at 2.44 GHz is applied
from 1.38 us. The run ends at 1.9 us with a 4 ps step limit throughout. measure.spur takes the
spectrum of rf_out over the last 400 ns (976 carrier periods and 4 clock periods, so no window
is needed) and reads the bins at 10 MHz either side of the carrier.

=========================================  ===========
Figure (tt, extracted)                     Value
=========================================  ===========
Output at 2.44 GHz (dBm)                   -13.6
Spur at carrier + 10 MHz (dBc)             -83.6
Spur at carrier - 10 MHz (dBc)             -80.0
Floor, bins at 2.5 to 7.5 MHz (dBc)        -89.8
Trim code, midpoint error (mV)             17, 4.3
=========================================  ===========

These come from ``make spur`` on the sources of commit c6191d1, which took about 50 minutes on
one core. It was not rerun after the bias copies became currents and Rref moved into the DAC,
so it describes the earlier bias. The floor next to the carrier is mostly the tone's settling skirt.

Calibration
-----------

The calibration loop runs the controller in d_cosim under Icarus, with the comparator and the
DAC as transistors. Over 8 fixed-seed samples at each corner, done rises 13 clock cycles after
rst_n is released, and the trim codes stay between 6 and 26. The worst midpoint error after
trim is 5.8 mV (ss_cold), against 50 mV. Before trim, at the reset code 10000, the midpoint is
up to 102 mV from vdd/2 (ff_hot). The comparator's own figures are in the comparator note.

The whole bench runs the same loop with the controller as the stock flow's synthesised cells at
transistor level, from a supply ramp with rst_n held low. At every corner done rises 13 cycles
after rst_n is released, the trim codes are 18, 6, 14, 21 and 26 (tt, ss_cold, ss_hot,
ff_cold, ff_hot), and the midpoint error is 0.9 to 3.9 mV before the RF tone starts. The
clock's high level follows the supply as it ramps, so no pin is driven above vdd.

Trim yield
----------

``make trim-yield`` runs calib with 40 fixed-seed mismatch samples at the ends of the code range
and prints the code and the midpoint error after trim (mid minus vdd/2) as mean, sigma and
extremes. The code's mean plus and minus 3 sigma must stay within 2 to 29. The run below is on
the circuits of commit 7dfd15e, with the stack's bias centred over the corners.

=======  =======  =====  =====  ========  ======  ======  ======  ========
Corner   Samples  Code   Code   Code      Error   Error   Error   Error
                  mean   sigma  range     mean    sigma   least   greatest
=======  =======  =====  =====  ========  ======  ======  ======  ========
ss_cold  40       6.33   0.53   5 to 7    -0.34   2.55    -5.77   5.40
ff_cold  40       20.85  0.36   20 to 21  0.64    2.91    -3.49   6.16
ff_hot   40       25.90  0.30   25 to 26  0.33    3.21    -6.39   6.37
=======  =======  =====  =====  ========  ======  ======  ======  ========

The midpoint error is in mV. The code's mean minus 3 sigma is 4.75 at ss_cold and its mean
plus 3 sigma 26.8 at ff_hot, both inside 2 to 29. Centring the stack's current lowered M1's
Vgs at every corner, so the codes rose by about one (25 to 26 at ff_hot), and the range needed
no change. ff_hot, not ff_cold, is the top of the range because the DAC's unit current comes
from a resistor (design notes). The model's code rows are derived from these spreads.

Held drift
----------

The drift bench trims at the corner, then holds the code over 1.71, 1.8 and 1.89 V and -40, 27
and 85 C, and runs the p1db steps at the worst held point (drift bench of the CI run on commit 648ad0c).
Its figures and the recalibration rule are in the README (Held code and recalibration). The
worst held error is 137 mV, trimmed at ss_cold and held at 1.89 V and 85 C, where OP1dB is
still 9.0 dBm and M1's Vds at P1dB 1.86 V. At the last step the gain stage's load resistor
carries at most 0.25 mA rms per um (ff_cold and ff_hot).

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges
outside the sign-off corners (``make crossings``, nominal devices, circuits of commit 648ad0c),
with the drawn cells extracted as in the sign-off run. The p1db steps reach 3.1 to 4.6 dB of
compression there, the device voltages at P1dB stay within 1.86 V, the drain efficiency at
P1dB within 41 to 48%, and M1's current over its diode's within its row's 53 to 67.

=================================  ==========  =========  =========  ==========
Figure                             ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
=================================  ==========  =========  =========  ==========
Process                            ss          ff         ss         ff
Supply (V), temperature (C)        1.89, -40   1.71, 85   1.71, -40  1.89, 85
Resistors and capacitors           high        low        low        high
S21 (dB)                           16.6        15.9       17.1       15.7
Frequency of peak S21 (GHz)        2.11        2.29       2.24       2.15
Rollett K, least                   1.14        1.25       1.16       1.21
Rollett abs(delta), greatest       0.978       0.983      0.982      0.979
S11 in band, greatest (dB)         -16.4       -17.3      -20.9      -15.2
M1 over its diode                  56.6        61.6       53.6       66.8
OP1dB (dBm)                        9.7         7.9        8.7        8.9
Drain efficiency at P1dB (%)       47.7        41.0       46.4       42.4
Largest device voltage, P1dB (V)   1.85        1.59       1.66       1.76
Compression at the last step (dB)  3.5         3.9        4.6        3.1
M2 to M1 RF current                0.95        0.93       0.92       0.95
Trim code, calibration loop        14          21         6          25
Midpoint error after trim (mV)     0.1         2.9        3.3        3.0
Comparator decision (ns)           3.44        3.48       5.46       2.54
=================================  ==========  =========  =========  ==========

No block stopped working or missed a row there.

Stability margin
----------------

Rollett's abs(delta) is about 0.98 at every corner, just inside its limit of 1. It peaks at
0.1 GHz, where both ports are nearly open (the input and output coupling capacitors), so
abs(S11 S22) is close to 1 while S21 and S12 are small. K is least at the 10 GHz edge, 1.13 at
ff_cold and up to 1.23 at ff_hot (sparam of the CI run on commit 648ad0c). There the amplifier
is close to a lossless passive two-port (S11 and S22 near total reflection, S12 about -20 dB),
so K approaches 1 from above. Below the band, near 2 GHz, the Cgd of each output device closes
a loop between gout's tank and its own drain tank, and without the 5 ohm stopper at the output
stage's input K fell below zero there in the retunes. With it K stays above 3.4 from 1.5 to 3
GHz at every corner. The design notes record what set these margins and what was tried.

Behavioural model
-----------------

model/akiden.va is a Verilog-A model compiled by OpenVAF. It works on the RF envelope, taken
from the input and its quadrature (its time derivative over omega), so it makes no harmonics
and uses no event or delay functions. It has three parts:

* The midpoint line, mid = mid0_v + step_mv (code + half/2).
* The gain stage, a current source into gout. Its current is gain_gm_ms times the amplitude a
  at the matched input, times (1 + gain_expand_per_v2 a^2), limited by a Rapp saturation at
  gain_sat_ma. It drives its own load admittance (gain_g_ms, gain_b_ms: Rl, L1 and the stage's
  own capacitance) in parallel with the output stage's input admittance.
* The output stage, a Rapp compression from gout to the load with small-signal gain
  out_gain_db, saturation out_sat_v and smoothness out_smooth, which move with the midpoint's
  offset from vdd/2 (out_gain_db_per_v, out_sat_per_v). out_slope is the gain left past
  saturation and out_pm_deg its AM-PM. Its input admittance is in_g_ms + j in_b_ms plus
  (in_dg_ms + j in_db_ms) times one minus the stage's own compression: as the output stage
  compresses, the Miller part of its gate capacitance falls and the gain stage's load lifts.

The amplitude at gout is the one at which the gain stage's current equals the total admittance
times that amplitude, solved by the same 40-step fixed-point iteration in the model and in its
fit. Every term comes from a block run at the corner, and the model bench names each deck and
the terms it fed in its log (fit_log.txt):

.. list-table::
   :header-rows: 1

   * - Deck
     - Run
     - Terms
   * - sweep.sp
     - akiden_output with the mirror, DAC, bond wires and tanks, operating point at all 32 codes, half-unit off and on
     - mid0_v, step_mv, the trimmed code
   * - output.sp
     - the same block driven through 110 ohm (the gain stage's load) and L1 at the trimmed code and codes 1 and 31, fourteen steps of 1.25 times each, with the current into its input read by a 0 V source and the peak Vds and Vgd of M1 and M2 at every step
     - out_* terms, and in_* terms from the current into gin over the voltage at gin, each from the steps that keep all four voltages within 1.95 V
   * - gain.sp
     - akiden_gain alone with Lg from 50 ohm, its bond wires, L1 and its mirror copy, into a resistor and capacitor standing for the output stage's input, operating point, then stepped from -30 to +3 dBm
     - gain_* terms, with gain_sat_ma bounded by gout's DC level times the admittance there
   * - p1db.sp
     - benches/p1db.sp on akiden_top
     - none, only the transistors' OP1dB that the model is compared with and the code the chain trimmed to
   * - model.sp
     - the model at the chain's trimmed code, the p1db steps continued past its input P1dB
     - the model's OP1dB

The output stage's terms come only from the drive at which M1 and M2 stay within 1.95 V, the
range in which the kit's 1.8 V models hold (SkyWater PDK documentation, Device details, 1.8V
NMOS FET). At the trimmed code that keeps 12 of the 14 steps at tt, 13 at ss_cold and ss_hot,
10 at ff_cold and 11 at ff_hot, where M2 is the first to pass the limit. Since the retune the
drains reach 1.95 V after less of the stage's compression, so the input-admittance fit asks for
at least 0.9 dB of it within that range (design notes). The gain stage goes class AB when
driven hard (at ff_hot M3's mean current reaches about three times its 5.9 mA bias at the top
step), so its bias does not bound its saturation. gout cannot swing further below its DC level
than that level, so gain_sat_ma is held to gout's DC level times the admittance there. At
ff_cold and ff_hot the stage does not saturate within its run and gain_sat_ma sits on that
bound, and the fit log says so. At ff_cold and ff_hot out_slope sits on its lower bound of 0.

The fitted terms and the P1dB agreement come from the model bench of the CI run on commit
648ad0c (model against extracted). The model is run at the code the transistors' chain trimmed
to, so both are compared at one code. It compresses 0.38 to 0.44 dB before the transistors at
every corner.

================================  ========  ========  ========  ========  ========
Term                              tt        ss_cold   ss_hot    ff_cold   ff_hot
================================  ========  ========  ========  ========  ========
Trim code, chain / model          18 / 18   6 / 6     14 / 14   21 / 21   26 / 26
gain_gm_ms (mS)                   64.3      62.2      57.6      82.0      69.7
gain_expand_per_v2 (1/V2)         0.457     0.830     0.427     -0.220    -0.236
gain_sat_ma (mA)                  35.8      31.0      30.8      57.3      52.9
gain_pm_deg (deg)                 -4.1      -2.7      -3.4      -0.7      -3.6
gain_g_ms (mS)                    15.1      14.3      13.8      16.9      16.2
gain_b_ms (mS)                    -42.4     -42.0     -42.0     -42.6     -42.7
in_g_ms (mS)                      13.0      15.8      15.0      13.0      10.6
in_b_ms (mS)                      34.9      35.0      33.5      37.0      34.3
in_dg_ms (mS)                     -9.9      -11.9     -10.5     -14.8     -9.9
in_db_ms (mS)                     -8.5      -8.4      -7.1      -8.5      -7.9
out_gain_db (dB)                  8.92      9.71      8.92      10.18     8.22
out_gain_db_per_v (dB/V)          2.27      2.89      2.09      2.39      1.97
out_sat_v (V)                     0.898     0.847     0.808     1.355     1.190
out_sat_per_v (V/V)               0.270     0.337     0.251     0.046     -0.048
out_smooth                        2.33      2.54      2.33      1.25      1.50
out_slope                         0.227     0.216     0.233     0.000     0.000
out_pm_deg (deg)                  -4.2      -3.9      -2.9      -13.7     -7.4
mid0_v (V)                        1.0588    0.9088    0.9740    1.1444    1.1932
step_mv (mV)                      -8.78     -7.88     -8.40     -9.29     -9.38
Half-unit step (mV)               -4.03     -3.70     -3.83     -4.34     -4.24
Midpoint fit error (mV)           0.43      0.36      0.43      0.48      0.59
Gain-stage fit error (dB)         0.05      0.02      0.04      0.08      0.11
Input admittance fit error (mS)   0.31      0.50      0.35      0.19      0.13
Output-stage fit error (dB)       0.16      0.38      0.20      0.17      0.13
Model's compression, last step    3.5       3.8       4.7       4.7       3.4
OP1dB, transistors (dBm)          9.01      8.80      8.14      9.53      8.80
OP1dB, model (dBm)                8.57      8.36      7.71      9.15      8.43
P1dB error (dB)                   0.44      0.44      0.42      0.38      0.38
================================  ========  ========  ========  ========  ========

The midpoint line has rows of its own. They are judged on model_mid, which runs the sweep deck
alone and fits the line, so its figures come from DC points of the extracted output stage,
mirror and DAC, and the code is the model's own trim of that line. The quantisation row takes
the larger of the half-unit and the step less the half-unit, the most that the held midpoint
can sit from vdd/2 with the half-unit on. The code rows keep the trim yield's 3 sigma inside
codes 2 to 29 (the derivation is beside the rows in signoff/akiden.toml). The figures are from
model_mid in the CI run on commit 648ad0c.

====================================================  ==================  =======  =======  =======
Row of the project's own (model_mid)                  Limit               ss_cold  ff_cold  ff_hot
====================================================  ==================  =======  =======  =======
Held quantisation, model_quantisation (mV)            at most 10.5                 4.95     5.14
Model's trimmed code, model_code_top                  at most 27                            26
Model's trimmed code, model_code_bottom               at least 4          6
Midpoint step per code, no row (mV)                   reported            7.88     9.29     9.38
====================================================  ==================  =======  =======  =======

Records too long for CI come from the model as fitted by ``make model-records`` (the model
bench at the five corners, then the records) on the circuits of commit 648ad0c, whose terms are
those above. The compression curve goes 5 dB past the input P1dB in 1 dB steps, at the chain's
trimmed code. The two-tone sweep uses tones at 2.42 and 2.46 GHz from -40 to -10 dBm each. The
midpoint error compares the model's line with the transistors' DC points over the 32 codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain code
     - OP1dB model (dBm)
     - OP1dB transistors (dBm)
     - Gain (dB)
     - AM-PM at P1dB (deg)
     - Input P1dB (dBm)
     - Last drive (dBm, compression)
     - OIP3 at -30 dBm (dBm)
     - IM3 slope
     - Mid, code 0 to 31 (V)
     - Mid against transistors (mV)
   * - tt
     - 18
     - 8.57
     - 9.01
     - 15.82
     - -1.0
     - -6.3
     - -1 (4.2 dB)
     - 20.2
     - 2.98
     - 1.059 to 0.782
     - 0.4
   * - ss_cold
     - 6
     - 8.36
     - 8.80
     - 15.81
     - -1.5
     - -6.4
     - -1 (4.6 dB)
     - 20.0
     - 2.98
     - 0.909 to 0.661
     - 0.4
   * - ss_hot
     - 14
     - 7.71
     - 8.14
     - 14.59
     - -1.3
     - -5.9
     - 0 (4.7 dB)
     - 20.7
     - 2.98
     - 0.974 to 0.710
     - 0.4
   * - ff_cold
     - 21
     - 9.15
     - 9.53
     - 18.81
     - 0.4
     - -8.7
     - -3 (3.9 dB)
     - 19.6
     - 2.94
     - 1.144 to 0.852
     - 0.5
   * - ff_hot
     - 26
     - 8.43
     - 8.80
     - 16.10
     - -0.4
     - -6.7
     - -1 (4.2 dB)
     - 20.6
     - 2.95
     - 1.193 to 0.898
     - 0.6


The model's OIP3 is 19.6 to 20.7 dBm against the transistors' 16.0 to 17.0 dBm (ip3 bench),
up to 4.4 dB away at ss_hot, because the terms are fitted on single-tone compression and the
gain stage's expansion term and the output stage's knee only approximate the third-order
products. Its OIP3 is given as a model figure only, and the ip3 row is judged on the
transistors. Past the 1.95 V range of the output stage's fit (at ff_cold from about 1 dB past
its input P1dB of -8.7 dBm available) the model extrapolates its fitted knee, so the records'
last steps there are the model's, not a prediction that the devices survive.

.. image:: model_amam.png

.. image:: model_two_tone.png

Calibration controller
----------------------

rtl/akiden_sar.sv goes through the stock OpenROAD flow on sky130hd by logic/flow.sh
(``make flow``, and the flow bench in the sign-off run). The die is 60 by 60 um at a placement
density of 0.35, and the flow repairs at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty
corners. The routed database is then timed with one corner loaded at a time, on parasitics
extracted afresh, with a 5% derate (0.95 early, 1.05 late) at a 100 ns clock.

=========================================  ==========
Figure (routed, sky130hd)                  Value
=========================================  ==========
Routing DRC and antenna violations         0
Worst setup slack, slow and fast (ns)      9.48
Worst hold slack, slow and fast (ns)       0.159
=========================================  ==========

The setup slack is set by the 10 ns bound on rst_n's arrival at the reset synchroniser, and the
hold slack by the fast corner. The flow bench of the sign-off run gave these figures, and
``make flow`` repeats them into build/flow.

The flow's synthesis gives 14 flip-flops and 21 other sky130_fd_sc_hd cells. ``make
sar-gates`` writes that netlist as a SPICE subcircuit (logic/gates_spice.py), and the whole
bench runs it at transistor level, so the whole circuit at every corner is transistors from
the supply ramp to the RF tone. The clock tree and hold buffers that the flow adds after
synthesis are not in that netlist.

Bias
----

akiden_mirror takes the 100 uA reference into a diode-connected nfet and copies it twice, 1:1,
within one common-centroid nfet row. A pfet mirror for each copy, in one common-centroid pfet
row, pushes it out as a current to a diode finger that sits at the centre of the array it
biases, so every ratio that sets a current lies inside one array with its partners:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Devices
     - Array that holds them
     - Figure that shows it (CI run on commit 648ad0c)
   * - iref to each copy, 1:1
     - XMref_a/b, XMc1_a/b, XMc3_a/b (16/2 um)
     - akiden_mirror's nfet row, dummy c1 c3 ref ref c3 c1 dummy
     - stack_copy and gain_copy, mean plus and minus 3 sigma of the copy over iref: 0.928 to
       1.017 over tt, ss_cold and ff_hot (30 samples)
   * - each pfet diode to its output, 1:1
     - XMp1_da/db, XMp1_oa/ob, XMp3_da/db, XMp3_oa/ob (64/2 um)
     - akiden_mirror's pfet row, dummy p1d p1o p3d p3o p3o p3d p1o p1d dummy, in an n-well
     - the same two rows
   * - M1 to its diode finger, drawn 720:13.7 um
     - XM1 (two halves of 30 fingers of 12 um), XMd1 (one 13.7 um finger)
     - M1's array in akiden_output, in M1's tub, a dummy finger either side of the diode
     - m1_ratio, 53.5 to 66.6 over the corners (table below)
   * - M3 to its diode finger, drawn 480:11.7 um
     - XM3 (40 fingers of 12 um), XMd3 (one 11.7 um finger)
     - M3's array in akiden_gain, in M3's tub (the gain stage is not drawn)
     - 41.5 to 58.3 over the corners (table below), on the schematic only
   * - DAC unit sinks to their diodes
     - XMu* (2/4 um), XMd0 to XMd9
     - akiden_dac's sink grid, diodes at its centre, point-symmetric for every bit
     - unit_current_spread, sigma/mean at most 0.018 (ss_cold, 30 samples); dac_step_error
       at most 0.29 LSB
   * - Rdac to Rref, 1:11.3
     - XRdac, XRref_0 to XRref_11 (w 1.41 um)
     - akiden_dac's resistor row, six Rref segments either side of Rdac, a dummy at each end
     - the model's midpoint step, 7.9 to 9.4 mV a code over the corners; trim yield

The DAC takes nothing from the mirror: its unit current is (vdd - Vgs)/Rref from the diodes
and resistors in its own cell, so the step is a ratio of matched parts of one array.

A diode finger copies its array only at the array's drain voltage, and at L 0.15 um the
difference moves the current a lot. Md1 sits at its own Vgs while M1's drain sits at mid, and
Md3 at its own Vgs while M3's drain sits at vdd less M4's Vgs, so each array runs above its
drawn ratio, most at the fast corners. Md1's width centres M1 in the band of its row m1_ratio
(53 to 67). Md3's width keeps ss_cold at 4 mA, and the supply current is held to 14 mA at every
corner by idd_corners, since nothing cheap narrows M3's spread (design notes). The figures
below are on the trimmed operating point with RF off, from sparam (ratios, stack and gain
stage) and idd (supply current), extracted, the CI run on commit 648ad0c.

====================================  =====  =======  ======  =======  ======
Figure                                tt     ss_cold  ss_hot  ff_cold  ff_hot
====================================  =====  =======  ======  =======  ======
M1 over Md1 (row: 53 to 67)           58.4   53.5     55.2    64.0     66.6
Stack current (mA)                    5.84   5.21     5.49    6.42     6.79
M3 over Md3                           47.8   41.5     44.1    55.1     58.3
Gain-stage current (mA)               4.78   4.04     4.39    5.52     5.94
Supply current (mA, row: at most 14)  11.2   9.79     10.4    12.5     13.3
Trim code                             18     6        14      21       26
====================================  =====  =======  ======  =======  ======

With one copy opened at a time (bias_cut bench, tt, extracted cells, circuits of commit
648ad0c), each stage fails on its own and the other is untouched:

======================  ==========  ===============  =======  ====  ========
Case                    Stack (mA)  Gain stage (mA)  mid (V)  Code  S21 (dB)
======================  ==========  ===============  =======  ====  ========
Both copies in place    5.84        4.78             0.896    18    16.3
Copy to M1 cut          0.0         4.78             1.359    31    -5.0
Copy to M3 cut          5.85        0.0              0.897    18    -25.6
======================  ==========  ===============  =======  ====  ========

Without M1's copy the stack carries no current, mid rises towards vg2 and the trim runs to its
last code. Without M3's copy the gain stage is off and the signal only leaks through its
capacitances, while the output stage stays trimmed.

Drawn cells
-----------

The output stage, mirror, DAC and comparator are drawn by the Magic scripts in layout/ and
built by ``make layout``, and the figures are from their own sign-off runs (``make signoff``).
About 4 pF of akiden_output's wiring is the metal3 to metal4 overlap inside its MIM units,
which Magic counts beside the MIM devices (about 4.5% of each). The pictures are made from
those layouts by doc/layout_png.py (``make plots``). In akiden_output the 5 ohm stopper (res_generic_po,
16.9 um wide) sits under the middle of the bar that joins the two gate coupling capacitors,
with the in pin on its lower head. The bar and the gate feeds carry metal2 over their metal1 for
the RF drive, about 13 mA peak into in at P1dB at ff_cold.

================  ==========  ===========  ====================================================
Cell              Area (um2)  Wiring (fF)  Matching
================  ==========  ===========  ====================================================
akiden_output     75,495      6,622        M1 and M2 in own tubs, M1's diode at its centre
akiden_mirror     3,491       354          nfet and pfet rows common-centroid, end dummies
akiden_dac        5,050       301          5 x 9 common centroid with diodes, resistor row
akiden_comp       3,031       166          mirrored about the axis, ABCDDCBA resistors
================  ==========  ===========  ====================================================

.. image:: akiden_output_layout.png

.. image:: akiden_mirror_layout.png

.. image:: akiden_dac_layout.png

.. image:: akiden_comp_layout.png
