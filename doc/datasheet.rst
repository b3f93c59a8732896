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

Unless a table names another run, a figure comes from the sign-off run {RUN}.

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
rf_in    input      50 ohm source, through the board inductor Lg (4.3 nH)
rf_out   output     50 ohm load, AC coupled on chip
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

Main curves
-----------

.. image:: sparam_tt.png

.. image:: p1db_tt.png

Both plots are made by ``make plots`` (doc/plots.py) from that run's tt data.

Line-up at P1dB
---------------

These come from the p1db bench. The gain stage's least drain current shows that the gain stage
still conducts when the output stage compresses, and the current ratio shows that M2 carries
its share of the load current.

============================================  =====  =======  ======  =======  ======
Figure                                        tt     ss_cold  ss_hot  ff_cold  ff_hot
============================================  =====  =======  ======  =======  ======
Small-signal gain, transient (dB)             16.4   16.5     15.7    18.8     16.9
Drain efficiency at P1dB (%)                  44.3   43.3     40.8    44.7     41.8
Gain stage's least drain current (mA)         0.34   0.21     0.37    0.69     0.80
M2 to M1 RF current, across Co1 and Co2       0.96   0.97     0.98    0.90     0.93
Gain load at P1dB (mA rms per um)             0.24   0.20     0.18    0.25     0.26
Gain load at the last step (mA rms per um)    0.25   0.22     0.19    0.37     0.29
IM3 below each tone at -30 dBm (dBc)          66.0   64.8     65.9    58.4     63.2
Trim code on the operating point              16     5        12      20       25
============================================  =====  =======  ======  =======  ======

The gain stage's load resistor is held to 0.5 mA rms per um of width at the last step of the
p1db bench (*Akiden architecture*, Gain stage and passives). K is least at the 10 GHz edge and
abs(delta) greatest at 0.1 GHz at every corner.

Calibration
-----------

The calibration loop runs the controller in d_cosim under Icarus, with the comparator and the
DAC as transistors. Over 8 fixed-seed samples at each corner, done rises 13 clock cycles after
rst_n is released, and the trim codes stay between 5 and 26. The worst midpoint error after
trim is 6.6 mV (ss_hot), against 50 mV. Before trim, at the reset code 10000, the midpoint is
up to 97 mV from vdd/2 (ff_hot). The comparator's own figures are in the comparator note.

Trim yield
----------

``make trim-yield`` runs calib with 40 fixed-seed mismatch samples at the ends of the code range
and prints the code and the midpoint error after trim (mid minus vdd/2) as mean, sigma and
extremes. The code's mean plus and minus 3 sigma must stay within 2 to 29.

=======  =======  =====  =====  ========  ======  ======  ======  ========
Corner   Samples  Code   Code   Code      Error   Error   Error   Error
                  mean   sigma  range     mean    sigma   least   greatest
=======  =======  =====  =====  ========  ======  ======  ======  ========
ss_cold  40       5.18   0.59   4 to 6    0.10    2.51    -4.76   5.53
ff_cold  40       20.18  0.50   19 to 21  0.99    2.68    -4.93   6.41
ff_hot   40       25.10  0.44   24 to 26  0.29    2.81    -6.16   7.61
=======  =======  =====  =====  ========  ======  ======  ======  ========

The midpoint error is mid minus vdd/2 in mV. The code's mean minus 3 sigma is 3.4 at ss_cold and its mean plus 3 sigma 26.4 at ff_hot, both
inside 2 to 29. ff_hot, not ff_cold, is the top of the range since the DAC's unit current comes
from a resistor (design notes).

Held drift
----------

The drift bench trims at the corner, then holds the code over 1.71, 1.8 and 1.89 V and -40, 27
and 85 C, and runs the p1db steps 3 dB higher at the worst held point. Its figures and the
recalibration rule are in the README (Held code and recalibration). The worst held error is
138 mV, trimmed at ss_cold and held at 1.89 V and 85 C, where OP1dB is still 9.4 dBm.
The bench's last step, 3 dB above the p1db bench's, puts 0.59 mA rms per um into the gain
stage's load resistor at ff_cold and ff_hot (0.32 to 0.38 at the other corners, drift bench of
the sign-off run on this revision). That is over the 0.5 mA per um that the architecture (Gain stage
and passives) sets at the p1db bench's last step, and the resistor was sized for that step alone.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges
outside the sign-off corners (``make crossings``, nominal devices, on this revision), with the
drawn cells extracted as in the sign-off run. OP1dB comes from the p1db steps 3 dB higher
(benches/p1db_wide.sp), because at ff_rc_high the p1db bench's last step compressed by only
0.996 dB and gave no figure.

==============================  ==========  =========  =========  ==========
Figure                          ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
==============================  ==========  =========  =========  ==========
Process                         ss          ff         ss         ff
Supply (V), temperature (C)     1.89, -40   1.71, 85   1.71, -40  1.89, 85
Resistors and capacitors        high        low        low        high
S21 (dB)                        17.0        16.2       17.0       16.4
Rollett K, least                1.09        1.18       1.11       1.14
Rollett abs(delta), greatest    0.979       0.983      0.983      0.980
S11 in band, greatest (dB)      -15.7       -19.1      -22.6      -14.7
OP1dB (dBm)                     9.9         8.3        8.9        9.4
M2 to M1 RF current             0.97        0.93       0.93       0.97
Trim code, calibration loop     13          19         5          24
Midpoint error after trim (mV)  0.8         3.9        1.4        4.3
Comparator decision (ns)        3.44        3.48       5.46       2.54
==============================  ==========  =========  =========  ==========

No block stopped working or missed a row there.

Stability margin
----------------

Rollett's abs(delta) is about 0.98 at every corner, just inside its limit of 1. It peaks at
0.1 GHz, where both ports are nearly open (the input and output coupling capacitors), so
abs(S11 S22) is close to 1 while S21 and S12 are small. K is least at the 10 GHz edge, 1.08 at
ff_cold and up to 1.16 at ff_hot. There the amplifier is close to a lossless passive two-port
(S11 and S22 near total reflection, S12 about -20 dB), so K approaches 1 from above. The design
notes record what set this margin and what was tried to widen it.

Drawn cells
-----------

The output stage, mirror, DAC and comparator are drawn by the Magic scripts in layout/ and
built by ``make layout``, and the figures are from their own sign-off runs (``make signoff``).
About 4 pF of akiden_output's wiring is the metal3 to metal4 overlap inside its MIM units,
which Magic counts beside the MIM devices (about 4.5% of each). The pictures are made from
those layouts by doc/layout_png.py (``make plots``).

================  ==========  ===========  ===============================================
Cell              Area (um2)  Wiring (fF)  Matching
================  ==========  ===========  ===============================================
akiden_output     71,699      6,366        M1 and M2 side by side in own tubs, MIM units
akiden_mirror     3,228       264          diodes in a row with end dummies, Rref in 4 bars
akiden_dac        2,780       213          5 x 7 common centroid, ring of 30 dummies
akiden_comp       3,031       166          mirrored about the axis, ABCDDCBA resistors
================  ==========  ===========  ===============================================

.. image:: akiden_output_layout.png

.. image:: akiden_mirror_layout.png

.. image:: akiden_dac_layout.png

.. image:: akiden_comp_layout.png
