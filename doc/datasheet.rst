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

Unless a table names another run, a figure comes from the sign-off run of CI on commit c6191d1 (``make signoff`` from ``.ci/run`` on a clean clone).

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
     - 16.4
     - 16.5
     - 15.7
     - 18.9
     - 16.9
   * - Output P1dB at 2.44 GHz (dBm)
     - at least 0
     - extracted
     - 9.3
     - 9.0
     - 8.5
     - 9.6
     - 9.1
   * - OIP3, -30 dBm tones at 2.42 and 2.46 GHz (dBm)
     - at least 9
     - extracted
     - 19.7
     - 19.1
     - 18.9
     - 18.2
     - 18.7
   * - Rollett K, least from 0.1 to 10 GHz
     - above 1
     - extracted
     - 1.13
     - 1.10
     - 1.11
     - 1.08
     - 1.16
   * - Rollett |delta|, greatest from 0.1 to 10 GHz
     - below 1
     - extracted
     - 0.981
     - 0.979
     - 0.979
     - 0.983
     - 0.983
   * - Midpoint error after trim, 8 samples (mV)
     - at most 50
     - extracted
     - 5.1
     - 4.8
     - 6.6
     - 6.4
     - 4.3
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
     - 18
     - 82
     - 25
     - 52
     - 97
   * - Whole circuit, controller as kit cells, gain after calibration (dB)
     - at least 12
     - extracted
     - 16.4
     - 16.4
     - 15.7
     - 18.8
     - 16.8
   * - OP1dB at the worst held point of supply and temperature (dBm)
     - at least 0
     - extracted
     - 9.6
     - 9.4
     - 9.5
     - 8.6
     - 8.4
   * - Worst held midpoint error over supply and temperature (mV)
     - reported
     - extracted
     - 61
     - 138
     - 69
     - 50
     - 90
   * - Supply current, RF off (mA)
     - at most 14
     - extracted
     - 11.6
     -  
     -  
     -  
     -  
   * - Output-stage drain efficiency at P1dB (%)
     - at least 15 (stretch)
     - extracted
     - 44.3
     -  
     -  
     -  
     -  
   * - S11, greatest from 2.40 to 2.48 GHz (dB)
     - at most -10 (stretch)
     - extracted
     - -16.8
     -  
     -  
     -  
     -  
   * - Model P1dB against the transistors (dB)
     - at most 1
     - model against extracted
     - 0.01
     - 0.04
     - 0.09
     - 0.07
     - 0.07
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

Main curves
-----------

.. image:: p1db_corners.png

.. image:: sparam_tt.png

.. image:: model_mid.png

.. image:: calibration_tt.png

The compression curves (p1db bench, extracted) and the S-parameters (sparam bench at tt,
extracted) come from the sign-off run of CI on commit c6191d1 (``make signoff`` from ``.ci/run`` on a clean clone), and the calibration waveform from its whole
bench at tt (extracted, the controller as kit cells). doc/plots.py draws the three from that
run's folder (``make plots``). The midpoint plot gives the model's fitted line and the
transistors' DC points at every code with the half-unit on (``make model-plots``, from the
model bench's runs of ``make model-records``).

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

Current budget
--------------

The idd bench trims, runs 300 ns with the clock on and RF off, and takes the mean currents over
the last 200 ns (tt, extracted). The output stage's current is that of its two bond wires and
the gain stage's is M3's drain current. The rest of the core pad carries the mirror's DAC
reference, the DAC, the comparator and the clock buffer, and the reference is the 100 uA into
iref with its 500 kohm.

=========================================  ==========
Branch                                     tt (mA)
=========================================  ==========
Output stage (vdd_pa)                      6.74
Gain stage (M3)                            4.74
Mirror's DAC reference, DAC, comparator    0.065
Reference current into iref                0.102
Total (idd row)                            11.64
=========================================  ==========

Noise figure
------------

The noise bench trims on the operating point and runs .noise at 2.44 GHz with noiseless 50 ohm
terminations. The noise figure is 1 + v_n^2 / (4 k T 50) with v_n the input-referred density
and T = 290 K. It is an estimate: ngspice has no periodic noise analysis, so the comparator
is idle with its clock low and its switching noise on mid is missing. The poly resistors do
make noise in this run (the gain stage's load resistor gives 14 to 23% of the output noise).

==================================  =======  =======  =======  =======  =======
Figure (extracted)                  tt       ss_cold  ss_hot   ff_cold  ff_hot 
==================================  =======  =======  =======  =======  =======
Noise figure, estimate (dB)         2.79     2.55     3.94     1.57     2.82   
Trim code                           16       5        12       20       25     
==================================  =======  =======  =======  =======  =======

These come from ``signoff sim signoff/akiden.toml noise`` at the five corners on the sources of
c6191d1. No row judges the noise bench, so the sign-off run does not run it.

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

These come from ``make spur`` on the sources of c6191d1, which took about 50 minutes on one
core. The floor next to the carrier is mostly the tone's settling skirt.

Calibration
-----------

The calibration loop runs the controller in d_cosim under Icarus, with the comparator and the
DAC as transistors. Over 8 fixed-seed samples at each corner, done rises 13 clock cycles after
rst_n is released, and the trim codes stay between 5 and 26. The worst midpoint error after
trim is 6.6 mV (ss_hot), against 50 mV. Before trim, at the reset code 10000, the midpoint is
up to 97 mV from vdd/2 (ff_hot). The comparator's own figures are in the comparator note.

The whole bench runs the same loop with the controller as the stock flow's synthesised cells at
transistor level, from a supply ramp with rst_n held low. At every corner done rises 13 cycles
after rst_n is released, the trim codes are 17, 5, 12, 20 and 25 (tt, ss_cold, ss_hot,
ff_cold, ff_hot), and the midpoint error is 0.4 to 4.3 mV before the RF tone starts.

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

Behavioural model
-----------------

model/akiden.va is a Verilog-A model compiled by OpenVAF. It works on the RF envelope, taken
from the input and its quadrature (its time derivative over omega), so it makes no harmonics
and uses no event or delay functions. It has three parts:

* The midpoint line, mid = mid0_v + step_mv (code + half/2).
* The output stage, a Rapp compression from gout to the load with small-signal gain
  out_gain_db, saturation out_sat_v and smoothness out_smooth. Gain and saturation move with
  the midpoint's offset from vdd/2 (out_gain_db_per_v, out_sat_per_v). Over the whole code
  range M1 runs out of headroom first, so the knee follows mid itself and not vdd - mid.
  out_slope is the gain that is left past saturation, and out_pm_deg its AM-PM.
* The gain stage, with gain gain_db into the real output stage. As the output stage
  compresses, the Miller capacitance of its gates falls and the gain stage's load lifts (the
  transistors show 6.2 dB rising to 10.5 dB at tt), so gain_lift raises the gain in step with
  the output stage's compression, ahead of the stage's own Rapp saturation (gain_sat_v).

The model bench fits every term at the corner it runs at, from three runs through the
sign-off netlists: the transistors' stepped P1dB with gout probed (the gain stage in place),
akiden_output with the mirror, DAC, bond wires and tanks driven through 85 ohm at the trimmed
code and at codes 1 and 31 (and 16 where the trimmed code lies near an end), and a DC sweep of
mid over all 32 codes with the half-unit off and on. It then runs the model's own stepped P1dB at the trimmed code and compares it with the
transistors'.

The fitted terms and the P1dB agreement, from the model bench of that run (model against
extracted). The transistors' P1dB here is the model bench's own run of the p1db deck, so it
equals the p1db row. At tt the output stage alone trims one code higher than the amplifier, so
the model runs at code 17.

================================  ========  ========  ========  ========  ========
Term                              tt        ss_cold   ss_hot    ff_cold   ff_hot  
================================  ========  ========  ========  ========  ========
Trim code, transistors / model    16 / 17   5 / 5     12 / 12   20 / 20   25 / 25 
gain_db (dB)                      6.18      5.38      5.47      7.24      7.39    
gain_lift                         1.356     1.605     1.428     1.220     0.933   
gain_sat_v (V)                    1.712     1.611     1.597     1.811     1.778   
gain_pm_deg (deg)                 -20.4     -12.9     -12.0     -26.2     -25.7   
out_gain_db (dB)                  9.99      10.91     10.01     11.22     9.17    
out_gain_db_per_v (dB/V)          2.49      3.33      2.38      2.48      1.81    
out_sat_v (V)                     0.897     0.835     0.809     1.026     0.979   
out_sat_per_v (V/V)               0.139     0.231     0.188     0.102     0.069   
out_smooth                        2.12      2.20      2.09      1.59      1.71    
out_slope                         0.185     0.197     0.203     0.137     0.165   
out_pm_deg (deg)                  -5.4      -10.0     -8.7      -7.3      -2.6    
mid0_v (V)                        1.0495    0.8991    0.9634    1.1374    1.1843  
step_mv (mV)                      -8.77     -7.88     -8.39     -9.29     -9.36   
Half-unit step, measured (mV)     -4.03     -3.71     -3.83     -4.34     -4.23   
Midpoint fit error (mV)           0.42      0.37      0.43      0.49      0.59    
Gain-stage fit error (dB)         0.22      0.36      0.28      0.23      0.12    
Output-stage fit error (dB)       0.20      0.42      0.28      0.21      0.17    
OP1dB, transistors (dBm)          9.32      9.01      8.50      9.61      9.12    
OP1dB, model (dBm)                9.31      8.97      8.59      9.68      9.19    
P1dB error (dB)                   0.01      0.04      0.09      0.07      0.07    
================================  ========  ========  ========  ========  ========

Records too long for CI come from the model with these terms (``make model-records``, which
runs the model bench at the five corners and then the records, on commit c6191d1). The
compression curve goes 5 dB past the input P1dB in 1 dB steps. The two-tone sweep uses tones at
2.42 and 2.46 GHz from -40 to -10 dBm each. The midpoint error compares the model's line with
the transistors' DC points over the 32 codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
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
     - 17
     - 9.31
     - 9.32
     - 16.16
     - 6.5
     - -5.9
     - 0 (5.0 dB)
     - 19.3
     - 2.99
     - 1.049 to 0.773
     - 0.4
   * - ss_cold
     - 5
     - 8.97
     - 9.01
     - 16.30
     - 7.8
     - -6.3
     - -1 (4.6 dB)
     - 16.1
     - 2.98
     - 0.899 to 0.651
     - 0.4
   * - ss_hot
     - 12
     - 8.59
     - 8.50
     - 15.49
     - 6.8
     - -5.9
     - 0 (5.0 dB)
     - 16.4
     - 2.98
     - 0.963 to 0.699
     - 0.4
   * - ff_cold
     - 20
     - 9.68
     - 9.61
     - 18.46
     - 8.4
     - -7.8
     - -2 (4.9 dB)
     - 18.7
     - 3.06
     - 1.137 to 0.845
     - 0.5
   * - ff_hot
     - 25
     - 9.19
     - 9.12
     - 16.56
     - 5.6
     - -6.4
     - -1 (4.4 dB)
     - 22.5
     - 3.09
     - 1.184 to 0.889
     - 0.6

The model's OIP3 is up to 3.8 dB away from the transistors' (ip3 bench), because the terms are
fitted around 1 dB compression and the model has no separate third-order term. Its OIP3 is
given as a model figure only, and the ip3 row is judged on the transistors.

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
