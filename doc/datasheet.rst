Akiden datasheet
================

Akiden is a 2.4 GHz driver amplifier on SKY130 with a start-up trim of its output stack. The
main rows, pins and parameters are in the README. This page adds the figures that the benches
print beside the rows, the trim yield, the crossings outside the sign-off corners, the main
curves and the drawn cells. Unless a table names another run, every figure comes from the
whole-circuit sign-off run of this revision (``signoff run signoff/akiden.toml``, started by
``make signoff``). In it the output stage, mirror, DAC and comparator are their extracted
layouts (capacitance only), the gain stage is its schematic with estimated wire loads, and the
package bond wires sit between the board and the chip.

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

=========================================  =====  =======  ======  =======  ======
Figure                                     tt     ss_cold  ss_hot  ff_cold  ff_hot
=========================================  =====  =======  ======  =======  ======
Small-signal gain, transient (dB)          16.4   16.5     15.7    18.8     16.9
Drain efficiency at P1dB (%)               44.2   43.3     40.8    44.7     41.8
Gain stage's least drain current (mA)      0.34   0.21     0.37    0.69     0.80
M2 to M1 RF current, across Co1 and Co2    0.96   0.97     0.98    0.90     0.93
Gain load at P1dB (mA rms per um)          0.24   0.20     0.18    0.25     0.26
Gain load at the last step (mA rms per um) 0.25   0.22     0.19    0.37     0.29
IM3 below each tone at -30 dBm (dBc)       66.0   64.8     65.9    58.4     63.2
Trim code on the operating point           16     5        12      20       25
=========================================  =====  =======  ======  =======  ======

The gain stage's load resistor is held to 0.5 mA rms per um of width at the last step of the
p1db bench (*Akiden architecture*, Gain stage and passives). K is least at the 10 GHz edge and
abs(delta) greatest at 0.1 GHz at every corner.

Calibration
-----------

The calibration loop runs the controller in d_cosim under Icarus, with the comparator and the
DAC as transistors. Over 8 fixed-seed samples at each corner, done rises 13 clock cycles after
rst_n is released, and the trim codes stay between 3 and 28. The worst midpoint error after
trim is 7.6 mV (ff_hot), against 50 mV. Before trim, at the reset code 10000, the midpoint is
up to 118 mV from vdd/2 (ss_cold). The comparator's own figures are in the comparator note.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges
outside the sign-off corners (``make crossings``, nominal devices, on this revision).

==============================  ==========  =========  =========  ==========
Figure                          ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
==============================  ==========  =========  =========  ==========
Process                         ss          ff         ss         ff
Supply (V), temperature (C)     1.89, -40   1.71, 85   1.71, -40  1.89, 85
Resistors and capacitors        high        low        low        high
S21 (dB)                        21.1        17.9       19.4       20.1
Rollett K, least                7.96        16.1       23.1       6.53
Rollett abs(delta), greatest    0.980       0.984      0.984      0.981
S11 in band, greatest (dB)      -20.3       -17.1      -18.4      -17.8
OP1dB (dBm)                     8.0         6.0        6.8        7.1
M2 to M1 RF drain current       1.04        1.00       1.00       1.04
Trim code, calibration loop     12          19         6          18
Midpoint error after trim (mV)  0.7         1.4        1.5        2.3
Comparator decision (ns)        1.57        1.46       2.37       1.12
==============================  ==========  =========  =========  ==========

No block stopped working or missed a row there.

Stability margin
----------------

Rollett's abs(delta) is about 0.98 at every corner, just inside its limit of 1. It peaks at
0.1 GHz, where both ports are nearly open (the input and output coupling capacitors), so
abs(S11 S22) is close to 1 while S21 and S12 are small. K stays above 6.5 everywhere.
