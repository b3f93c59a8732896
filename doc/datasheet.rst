Akiden datasheet
================

Akiden is a 2.4 GHz driver amplifier on SKY130 with a start-up trim of its output stack. The
main rows, pins and parameters are in the README. This page adds the figures that the benches
print beside the rows, the crossings outside the sign-off corners and the main curves. Every
figure is on the schematic with estimated wire loads, from the sign-off run of this revision
(``signoff run signoff/akiden.toml``) unless a table names another run.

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
Small-signal gain, transient (dB)          19.6   20.4     19.5    21.8     18.9
Drain efficiency at P1dB (%)               33.2   33.7     30.7    27.3     28.4
Gain stage's least drain current (mA)      1.05   0.90     1.23    1.85     1.58
M2 to M1 RF drain current                  1.02   1.04     1.04    0.97     1.00
IM3 below each tone at -30 dBm (dBc)       55.8   53.5     54.5    46.2     54.0
Trim code on the operating point           15     5        9       25       24
=========================================  =====  =======  ======  =======  ======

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
