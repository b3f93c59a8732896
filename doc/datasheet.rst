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

Unless a table names another run, a figure comes from the sign-off run of CI on commit 79b611b (``make signoff`` from ``.ci/run`` on a clean clone).

Pins
----

=======  =========  ==================================================================
Pin      Direction  Description
=======  =========  ==================================================================
vdd      supply     1.71 to 1.89 V for the gain stage, bias, DAC, comparator and logic,
                    and on a second pad (dump) the gain step's dumped current
vdd_pa   supply     1.71 to 1.89 V for the output stage alone, from the same supply as vdd
                    (the trim centres mid on vdd/2)
vss      supply     ground and substrate
vss_pa   supply     the output stage's ground
src      ground     M3's source, through the 1 nH degeneration bond wire to board ground
rf_in    input      50 ohm source, through the board inductor Lg (3.2 nH) and 1 bond wire
rf_out   output     50 ohm load, AC coupled on chip, 1 bond wire
iref     input      100 uA reference current into the mirror
clk      input      10 MHz calibration clock
rst_n    input      active-low reset; the calibration starts at its release
done     output     high once the trim code is held
gain_lo  input      high selects the 6 dB lower gain, a CMOS level from 0 to vdd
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
Clock                        10 MHz, driven through 50 ohm with 1 ns edges, from before
                             rst_n is released until done rises, then held low
===========================  ===================================================

The sign-off corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss devices, high resistors
and capacitors, 1.71 V at -40 and 85 C), and ff_cold and ff_hot (ff devices, low resistors
and capacitors, 1.89 V at -40 and 85 C).

Results at every corner
-----------------------

The table gives each row of the specification at every corner, as in the README. Rows judged
over mismatch give the worst of 8 fixed-seed samples. The RF benches (sparam, p1db, p1db_lo,
ip3, ip3_lo, switching and drift) hold clk low after their operating-point trim, so their
figures are taken with the clock stopped, as the operating conditions give once done is high.
The whole bench and the clock spur run keep it running under their tone. While clk runs, its
edges reach rf_out as sidebands at multiples of 10 MHz from the carrier (Clock spur), and those
fall on the IM3 products of the ip3 benches' tones, 40 MHz apart.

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
     - 19.3
     - 16.9
   * - Output P1dB at 2.44 GHz (dBm)
     - at least 0
     - extracted
     - 9.0
     - 8.9
     - 8.2
     - 9.6
     - 8.8
   * - OIP3, -30 dBm tones at 2.42 and 2.46 GHz (dBm)
     - at least 9
     - extracted
     - 17.0
     - 16.3
     - 16.3
     - 16.1
     - 16.5
   * - Rollett K, least from 0.1 to 10 GHz
     - above 1
     - extracted
     - 1.17
     - 1.15
     - 1.16
     - 1.13
     - 1.20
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
     - 2.1
     - 3.8
     - 1.4
     - 4.4
     - 4.0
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
     - 23
     - 76
     - 19
     - 55
     - 102
   * - Whole circuit, controller as kit cells, gain after calibration (dB)
     - at least 12
     - extracted
     - 16.2
     - 16.0
     - 14.9
     - 19.2
     - 16.8
   * - OP1dB at the worst held point of supply and temperature (dBm)
     - at least 0
     - extracted
     - 8.8
     - 9.0
     - 8.7
     - 8.6
     - 8.5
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
     - 11.3
     -  
     -  
     -  
     -  
   * - Output-stage drain efficiency at P1dB (%)
     - at least 15 (stretch)
     - extracted
     - 46.3
     -  
     -  
     -  
     -  
   * - S11, greatest from 2.40 to 2.48 GHz (dB)
     - at most -10 (stretch)
     - extracted
     - -17.1
     -  
     -  
     -  
     -  
   * - Model P1dB against the transistors (dB)
     - at most 1
     - model against extracted
     - 0.45
     - 0.46
     - 0.43
     - 0.37
     - 0.36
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


The specification's rows judge the high gain, the amplifier they were written for, and the low
gain has rows of its own (Gain step, below). Rows of the project's own sit beside them in the
same run.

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
     - 46.3
     - 47.8
     - 43.7
     - 45.6
     - 41.3
   * - Largest peak Vds or Vgd of M1 to M4 at P1dB (device_stress, V)
     - at most 1.95
     - extracted
     - 1.75
     - 1.67
     - 1.60
     - 1.87
     - 1.76
   * - S11 from 2.40 to 2.48 GHz with the RF pad wires (s11_match, dB)
     - at most -15 at tt
     - extracted
     - -17.1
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
     - 0.62
     - 0.69
     - 0.65
     - 0.67
     - 0.49
   * - Rollett K with margin (k_margin)
     - at least 1.15 (stretch)
     - extracted
     - 1.17
     - 1.15
     - 1.16
     - 1.13
     - 1.20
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
     - 11.3
     - 9.91
     - 10.5
     - 12.7
     - 13.5
   * - Compression at the p1db bench's last step (p1db_reach, dB)
     - at least 2
     - extracted
     - 3.6
     - 3.7
     - 3.2
     - 5.5
     - 4.0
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

Gain step
---------

gain_lo high steers half of M3's current away from gout. M4 is three equal devices of 240 um on
M3's drain: M4a always feeds gout, M4b feeds gout in high gain, and M4c takes its half to the
dump pad in low gain. The step is the ratio of the two halves, 20 log(1/2) = -6.02 dB, and M3's
current, the input match, L1's tank, the output stage's bias and the trim are the same in both
modes. The steering gates come from gain_lo through a kit sky130_fd_sc_hd__buf_2 and
sky130_fd_sc_hd__inv_2, each through a divider of two 6 kohm res_high_po (one from vdd, one
from the logic level) with 2 pF of MIM. The on level is vdd, that of vcas, and the off level
vdd/2, which keeps the off device's gate-drain voltage near 1.1 V with its drain on gout at vdd
plus the swing. The divider that is low draws about 0.15 mA.

Both modes at every corner, each cell as high gain / low gain where both apply (extracted; the
rows named in brackets are the project's own and judge the low gain):

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - S21 at 2.44 GHz (dB)
     - at least 12, high gain
     - extracted
     - 16.3 / 10.1
     - 16.0 / 9.9
     - 15.0 / 8.9
     - 19.3 / 12.9
     - 16.9 / 10.6
   * - Step, S21 high less S21 low (gain_step, dB)
     - 5 to 7
     - extracted
     - 6.17
     - 6.12
     - 6.12
     - 6.32
     - 6.29
   * - Dump half's share of M3's current (dump_share_hi, dump_share_lo)
     - at most 0.02, 0.4 to 0.6
     - extracted
     - 0.000 / 0.501
     - 0.000 / 0.501
     - 0.000 / 0.501
     - 0.000 / 0.502
     - 0.000 / 0.502
   * - Output P1dB (op1db_lo, dBm)
     - at least 0
     - extracted
     - 9.0 / 9.1
     - 8.9 / 9.0
     - 8.2 / 8.3
     - 9.6 / 8.8
     - 8.8 / 8.3
   * - OIP3, -30 dBm tones (oip3_lo, dBm)
     - at least 9
     - extracted
     - 17.0 / 13.8
     - 16.3 / 12.7
     - 16.3 / 12.8
     - 16.1 / 13.8
     - 16.5 / 14.2
   * - Rollett K, least from 0.1 to 10 GHz (k_min_lo)
     - above 1
     - extracted
     - 1.17 / 1.14
     - 1.15 / 1.06
     - 1.16 / 1.03
     - 1.13 / 1.28
     - 1.20 / 1.31
   * - Rollett abs(delta), greatest (delta_max_lo)
     - below 1
     - extracted
     - 0.981 / 0.981
     - 0.978 / 0.978
     - 0.978 / 0.978
     - 0.983 / 0.983
     - 0.983 / 0.983
   * - S11 in band (s11_lo, dB)
     - at most -10 (stretch)
     - extracted
     - -17.1 / -20.2
     - -15.0 / -16.5
     - -13.2 / -14.4
     - -22.2 / -16.6
     - -21.5 / -24.9
   * - Peak of S21 (s21_peak_lo, GHz)
     - 2.36 to 2.52 (stretch)
     - extracted
     - 2.20 / 2.21
     - 2.13 / 2.14
     - 2.16 / 2.18
     - 2.16 / 2.18
     - 2.26 / 2.28
   * - S21 across 2.40 to 2.48 GHz (s21_flatness_lo, dB)
     - at most 0.5 (stretch)
     - extracted
     - 0.62 / 0.57
     - 0.69 / 0.66
     - 0.65 / 0.61
     - 0.67 / 0.60
     - 0.49 / 0.41
   * - K with margin (k_margin_lo)
     - at least 1.15 (stretch)
     - extracted
     - 1.17 / 1.14
     - 1.15 / 1.06
     - 1.16 / 1.03
     - 1.13 / 1.28
     - 1.20 / 1.31
   * - Largest peak Vds or Vgd at P1dB (device_stress_lo, V)
     - at most 1.95
     - extracted
     - 1.75 / 1.74
     - 1.67 / 1.68
     - 1.60 / 1.60
     - 1.87 / 1.77
     - 1.76 / 1.69
   * - Compression at the last p1db step (p1db_reach_lo, dB)
     - at least 2
     - extracted
     - 3.6 / 3.7
     - 3.7 / 3.9
     - 3.2 / 3.4
     - 5.5 / 5.5
     - 4.0 / 4.0
   * - Drain efficiency at P1dB (%)
     - reported
     - extracted
     - 46.3 / 46.4
     - 47.8 / 48.8
     - 43.7 / 44.3
     - 45.6 / 39.5
     - 41.3 / 36.9
   * - M3's least drain current at P1dB (mA)
     - reported
     - extracted
     - 0.33 / 0.003
     - 0.19 / 0.001
     - 0.35 / 0.008
     - 0.91 / 0.056
     - 0.81 / 0.017
   * - Model P1dB against the transistors (model_p1db_lo, dB)
     - at most 1
     - model against extracted
     - 0.45 / 0.53
     - 0.46 / 0.59
     - 0.43 / 0.55
     - 0.37 / 0.03
     - 0.36 / 0.01
   * - Envelope within 0.2 dB after gain_lo rises (settle_to_lo, ns)
     - at most 100
     - extracted
     - 44.8
     - 56.3
     - 55.9
     - 36.5
     - 34.8
   * - Envelope within 0.2 dB after gain_lo falls (settle_to_hi, ns)
     - at most 100
     - extracted
     - 18.2
     - 22.9
     - 22.5
     - 14.5
     - 14.6
   * - Midpoint excursion on either edge (mid_excursion, mV)
     - at most 10
     - extracted
     - 1.25
     - 1.18
     - 1.29
     - 1.41
     - 1.40

The dump half's share in high gain is at most 9e-9 (ss_hot), where the off device's leakage
sets it. The low-gain OIP3 is judged at ss_cold and ss_hot alone, to keep CI within its time.
Its figures at tt, ff_cold and ff_hot come from one run of ip3_lo at all five corners
(``signoff sim signoff/akiden.toml ip3_lo`` on the circuits of commit 79b611b), whose ss_cold
and ss_hot figures equal the CI run's:

===============================  =====  =======  ======  =======  ======
ip3_lo, all five corners         tt     ss_cold  ss_hot  ff_cold  ff_hot
===============================  =====  =======  ======  =======  ======
OIP3 (dBm)                       13.8   12.7     12.8    13.8     14.2
IM3 below each tone (dBc)        67.1   65.1     67.6    61.4     67.0
IM3 slope                        2.99   2.88     3.00    2.99     2.99
===============================  =====  =======  ======  =======  ======

In low gain the output P1dB stays within 1.3 dB of the high gain's, well above the 2.5 to 4 dBm
that the plan expected from M3's bias current. Driven 6 dB harder, M3 goes class AB: its least
current falls to a few uA at P1dB while its mean current rises, so the output stage still
compresses first. The low-gain p1db bench therefore steps from -29 to +4 dBm available, 6 dB
above the high-gain one, and reaches 3.4 to 5.5 dB of compression. In low gain M3's Vds is the
first to reach 1.95 V, 2.7 to 4.2 dB past the input P1dB.

Switching
~~~~~~~~~

The switching bench trims, drives a -30 dBm tone at 2.44 GHz, raises gain_lo at 25 ns and
lowers it at 175 ns with 1 ns edges, and runs to 325 ns. rf_out's envelope is taken over a
sliding whole period, and its final level from the last 5 ns before the next edge.

=================================================  =====  =======  ======  =======  ======
Switching (extracted)                              tt     ss_cold  ss_hot  ff_cold  ff_hot
=================================================  =====  =======  ======  =======  ======
Within 0.2 dB after gain_lo rises (ns)             44.8   56.3     55.9    36.5     34.8
Within 0.2 dB after gain_lo falls (ns)             18.2   22.9     22.5    14.5     14.6
Step seen in the transient (dB)                    6.16   6.11     6.12    6.32     6.29
Output in high gain (dBm)                          -13.7  -14.0    -15.0   -10.8    -13.2
Output in low gain (dBm)                           -19.9  -20.1    -21.1   -17.1    -19.5
Largest midpoint move, either edge (mV)            1.25   1.18     1.29    1.41     1.40
=================================================  =====  =======  ======  =======  ======

The steering gates' filter is 3 kohm with 2 pF and the gate, about 7 ns at tt. After gain_lo
rises the envelope settles in about 6.4 of those time constants, more than the 4 to 5 the plan
expected. After gain_lo falls it reaches 0.45 dB of its final level within 4 ns and closes the
rest with a tail of about 7 ns, 18 ns in all at tt. Both edges leave a slow drift of about 0.05 dB and about 1 mV on the midpoint over the next
100 ns, which the figures include. gout's DC level moves by a few mV between modes and reaches
both gates of the output stage alike, so the midpoint moves by little more than 1 mV.

Main curves
-----------

.. image:: p1db_corners.png

.. image:: sparam.png

.. image:: switching.png

.. image:: model_mid.png

.. image:: calibration_tt.png

The compression curves with the largest device voltage at each step (p1db and p1db_lo
benches, extracted), the S-parameters at tt and S21 at every corner in both modes (sparam bench,
extracted) and rf_out's envelope through both gain_lo edges (switching bench, extracted) come
from the sign-off run of CI on commit 79b611b (``make signoff`` from ``.ci/run`` on a clean
clone), and the calibration waveform from its whole bench at tt (extracted, the controller as
kit cells). doc/plots.py draws the four from that run's folder (``make plots``). Low gain is
dashed. The dotted line is the
1.95 V to which the kit's 1.8 V models hold. The midpoint plot gives the model's fitted line
and the transistors' DC points at every code with the half-unit on (``make model-plots``, from
the model bench's runs of ``make model-records``).

Line-up at P1dB
---------------

These come from the p1db and p1db_lo benches, each cell as high gain / low gain. The gain
stage's least drain current shows how far M3 is from cut-off when the output stage compresses,
and the current ratio shows that M2 carries its share of the load current. The IM3 figures in
low gain at tt, ff_cold and ff_hot come from the five-corner ip3_lo run (Gain step).

==========================================  ============  ============  ============  ============  ============
Figure, high / low gain                     tt            ss_cold       ss_hot        ff_cold       ff_hot
==========================================  ============  ============  ============  ============  ============
Small-signal gain, transient (dB)           16.3 / 10.1   16.0 / 9.9    15.0 / 8.9    19.3 / 12.9   16.9 / 10.6
Drain efficiency at P1dB (%)                46.3 / 46.4   47.8 / 48.8   43.7 / 44.3   45.6 / 39.5   41.3 / 36.9
Input P1dB, available power (dBm)           -6.2 / 0.0    -6.2 / 0.1    -5.8 / 0.5    -8.7 / -3.1   -7.0 / -1.3
Gain stage's least drain current (mA)       0.33 / 0.003  0.19 / 0.001  0.35 / 0.008  0.91 / 0.056  0.81 / 0.017
M2 to M1 RF current, across Co1 and Co2     0.94 / 0.94   0.96 / 0.96   0.96 / 0.96   0.89 / 0.89   0.92 / 0.92
Gain load at P1dB (mA rms per um)           0.10 / 0.11   0.09 / 0.10   0.08 / 0.08   0.11 / 0.10   0.11 / 0.10
Gain load at the last step (mA rms per um)  0.18 / 0.17   0.16 / 0.15   0.13 / 0.12   0.27 / 0.24   0.21 / 0.19
Compression at the last step (dB)           3.6 / 3.7     3.7 / 3.9     3.2 / 3.4     5.5 / 5.5     4.0 / 4.0
IM3 below each tone at -30 dBm (dBc)        61.2 / 67.1   60.3 / 65.1   62.3 / 67.6   53.4 / 61.4   59.1 / 67.0
Trim code on the operating point            18            6             14            21            26
==========================================  ============  ============  ============  ============  ============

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

============================================  ==============  ==============  ==============  ==============  ==============
Figure (extracted), high / low                tt              ss_cold         ss_hot          ff_cold         ff_hot
============================================  ==============  ==============  ==============  ==============  ==============
S21 at 2.44 GHz (dB)                          16.3 / 10.1     16.0 / 9.9      15.0 / 8.9      19.3 / 12.9     16.9 / 10.6
Peak of S21 (dB)                              17.4 / 11.1     17.9 / 11.6     16.4 / 10.2     20.7 / 14.2     17.5 / 11.0
Frequency of the peak (GHz)                   2.20 / 2.21     2.13 / 2.14     2.16 / 2.18     2.16 / 2.18     2.26 / 2.28
S21 across 2.40 to 2.48 GHz, max - min (dB)   0.62 / 0.57     0.69 / 0.66     0.65 / 0.61     0.67 / 0.60     0.49 / 0.41
S11 in band, greatest (dB)                    -17.1 / -20.2   -15.0 / -16.5   -13.2 / -14.4   -22.2 / -16.6   -21.5 / -24.9
S22 in band, greatest (dB)                    -6.8 / -6.7     -6.3 / -6.2     -6.0 / -5.9     -7.9 / -8.2     -8.4 / -8.4
Rollett K, least (at 10 GHz)                  1.17 / 1.14     1.15 / 1.06     1.16 / 1.03     1.13 / 1.28     1.20 / 1.31
Rollett abs(delta), greatest (at 0.1 GHz)     0.981 / 0.981   0.978 / 0.978   0.978 / 0.978   0.983 / 0.983   0.983 / 0.983
============================================  ==============  ==============  ==============  ==============  ==============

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
but the last ran on copies of the decks (design notes), the last is the CI run on commit
648ad0c, before the gain step. ``make touchstone`` writes the S-parameters as one S2P file a
corner and mode (README).

Device stress and overdrive
---------------------------

p1db takes the largest magnitude of each RF device's drain-source and gate-drain voltage over
each 5 ns step, settling included, and gives it at P1dB (between the two steps about the 1 dB
point) and at the last step, -2 dBm available in high gain and +4 dBm in low gain. Rows of the
project's own hold the largest at P1dB to 1.95 V in both modes at every corner, the range to which the kit's 1.8 V models hold (SkyWater PDK
documentation, Device details, 1.8V NMOS FET).

============================================  ==============  ==============  ==============  ==============  ==============
Peak at P1dB (V), high / low                  tt              ss_cold         ss_hot          ff_cold         ff_hot
============================================  ==============  ==============  ==============  ==============  ==============
M1 Vds                                        1.70 / 1.70     1.64 / 1.65     1.57 / 1.57     1.82 / 1.72     1.72 / 1.65
M1 Vgd                                        1.25 / 1.26     1.13 / 1.15     1.11 / 1.13     1.31 / 1.19     1.31 / 1.22
M2 Vds                                        1.75 / 1.74     1.67 / 1.68     1.60 / 1.60     1.87 / 1.77     1.76 / 1.69
M2 Vgd                                        1.30 / 1.31     1.16 / 1.19     1.15 / 1.17     1.36 / 1.25     1.35 / 1.26
M3 Vds                                        1.22 / 1.39     1.04 / 1.32     1.08 / 1.32     1.31 / 1.43     1.37 / 1.50
M3 Vgd                                        0.62 / 0.78     0.51 / 0.93     0.50 / 0.84     0.66 / 0.71     0.83 / 0.94
M4a Vds                                       0.94 / 0.97     1.00 / 1.04     0.93 / 0.98     0.93 / 0.90     0.88 / 0.88
M4a Vgd                                       0.31 / 0.35     0.32 / 0.36     0.30 / 0.34     0.27 / 0.24     0.28 / 0.28
M4b Vds                                       0.94 / 0.97     1.00 / 1.04     0.93 / 0.98     0.93 / 0.90     0.88 / 0.88
M4b Vgd                                       0.31 / 1.07     0.32 / 1.02     0.30 / 0.99     0.27 / 1.08     0.28 / 1.09
M4c Vds                                       1.12 / 1.40     1.15 / 1.48     1.11 / 1.41     1.06 / 1.22     1.07 / 1.24
M4c Vgd                                       0.97 / 0.39     0.93 / 0.43     0.90 / 0.39     1.01 / 0.30     1.01 / 0.30
============================================  ==============  ==============  ==============  ==============  ==============

============================================  ==============  ==============  ==============  ==============  ==============
Peak at the last step (V)                     tt              ss_cold         ss_hot          ff_cold         ff_hot
============================================  ==============  ==============  ==============  ==============  ==============
M1 Vds                                        1.89 / 1.85     1.80 / 1.76     1.72 / 1.69     2.11 / 2.06     1.98 / 1.93
M1 Vgd                                        1.67 / 1.54     1.54 / 1.37     1.48 / 1.34     1.92 / 1.77     1.78 / 1.67
M2 Vds                                        1.94 / 1.90     1.84 / 1.80     1.76 / 1.73     2.16 / 2.12     2.03 / 1.98
M2 Vgd                                        1.74 / 1.60     1.59 / 1.41     1.53 / 1.39     2.00 / 1.83     1.84 / 1.72
M3 Vds                                        1.35 / 2.09     1.15 / 2.07     1.19 / 1.93     1.59 / 2.44     1.56 / 2.17
M3 Vgd                                        0.84 / 1.33     0.86 / 1.24     0.72 / 1.19     0.97 / 1.72     1.08 / 1.51
M4a Vds                                       1.07 / 1.15     1.15 / 1.22     1.05 / 1.13     1.13 / 1.18     1.00 / 1.07
M4a Vgd                                       0.61 / 0.53     0.62 / 0.51     0.55 / 0.48     0.70 / 0.58     0.59 / 0.52
M4b Vds                                       1.07 / 1.15     1.15 / 1.22     1.05 / 1.13     1.13 / 1.18     1.00 / 1.07
M4b Vgd                                       0.61 / 1.26     0.62 / 1.22     0.55 / 1.15     0.70 / 1.38     0.59 / 1.30
M4c Vds                                       1.29 / 1.69     1.32 / 1.76     1.26 / 1.67     1.31 / 1.69     1.27 / 1.59
M4c Vgd                                       1.12 / 0.67     1.08 / 0.70     1.03 / 0.62     1.21 / 0.80     1.15 / 0.61
============================================  ==============  ==============  ==============  ==============  ==============

In high gain M2's drain-source voltage is the first to reach 1.95 V, and in low gain M3's.
The overdrive limit is the available input power at which the first device does, interpolated
between steps:

============================================  =====================  =====================  =====================  =====================  =====================
Overdrive limit, high / low                   tt                     ss_cold                ss_hot                 ff_cold                ff_hot
============================================  =====================  =====================  =====================  =====================  =====================
Input at which a device reaches 1.95 V (dBm)  above -2 / 3.4         above -2 / 3.5         above -2 / above 4     -7.6 / -0.4            -3.8 / 2.9
Past the input P1dB (dB)                      above 4.2 / 3.4        above 4.2 / 3.4        above 3.8 / above 3.6  1.1 / 2.7              3.2 / 4.2
============================================  =====================  =====================  =====================  =====================  =====================

At tt and the slow corners no high-gain step reaches 1.95 V, so the limit lies above the last
step. At ff_cold the devices leave the models' range only 1.1 dB past the input P1dB in high
gain, so in use the drive should stay within 1 dB of compression at the fast corners. In low
gain M4b, off with its drain on gout, sees at most 1.09 V from gate to drain at P1dB and 1.38 V
at the last step, against 2.07 to 2.16 V that an off level of 0 V would give (design review,
R22). With the code held
at the worst point of supply and temperature (drift bench), the largest voltage at P1dB is
1.86 V (M1's Vds, trimmed at ss_cold and held at 1.89 V and 85 C).

Current budget
--------------

The idd bench trims, runs 300 ns with the clock on and RF off, and takes the mean currents over
the last 200 ns (extracted). The output stage's current is that of its two bond wires and
the gain stage's is M3's drain current. The rest of the core pad carries the mirror (its two
100 uA copies, each drawn twice from vdd through its pfet diode and its pfet output), the DAC
with its own reference, the comparator and the clock buffer, and the reference is the 100 uA
into iref with its 500 kohm, and since the gain step it also carries the steering gates'
divider that is low (about 0.15 mA) and the pin buffers. The specification states the supply
current at tt, and a row of the project's own holds it to the same 14 mA at every corner. The
bench runs in high gain. In low gain the dumped half of M3's current comes through the dump
pad from the same supply, and the total stays the same.

=========================================  =====  =======  ======  =======  ======
Branch (mA)                                tt     ss_cold  ss_hot  ff_cold  ff_hot
=========================================  =====  =======  ======  =======  ======
Output stage (vdd_pa)                      5.84   5.21     5.49    6.42     6.79
Gain stage (M3)                            4.79   4.04     4.39    5.53     5.95
Mirror, DAC, comparator, gain step         0.607  0.553    0.561   0.667    0.669
Reference current into iref                0.102  0.102    0.102   0.102    0.102
Total (idd and idd_corners)                11.34  9.91     10.54   12.71    13.51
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
commit 648ad0c, before the gain step. No row judges the noise bench, so the sign-off run does not
run it. The retune raised the estimate by 0.1 to 0.5 dB against the earlier tuning. On the
circuits of commit 79b611b, in high gain, the noise bench gives the same 3.12 dB at tt.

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
and 85 C, and runs the p1db steps at the worst held point (drift bench of the CI run on commit 79b611b).
Its figures and the recalibration rule are in the README (Held code and recalibration). The
worst held error is 137 mV, trimmed at ss_cold and held at 1.89 V and 85 C, where OP1dB is
still 9.0 dBm and M1's Vds at P1dB 1.86 V. At the last step the gain stage's load resistor
carries at most 0.26 mA rms per um (ff_cold and ff_hot). The drift bench runs in high gain.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges
outside the sign-off corners (``make crossings``, nominal devices, circuits of commit 648ad0c,
before the gain step, in high gain),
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
ff_cold and up to 1.20 at ff_hot in high gain, and 1.03 (ss_hot) to 1.31 (ff_hot) in low gain
(sparam of the CI run on commit 79b611b). There the amplifier
is close to a lossless passive two-port (S11 and S22 near total reflection, S12 about -20 dB),
so K approaches 1 from above. Below the band, near 2 GHz, the Cgd of each output device closes
a loop between gout's tank and its own drain tank, and without the 5 ohm stopper at the output
stage's input K fell below zero there in the retunes. With it K stays above 3.4 from 1.5 to 3
GHz at every corner (CI run on commit 648ad0c, high gain). The design notes record what set these margins and what was tried.

Behavioural model
-----------------

model/akiden.va is a Verilog-A model compiled by OpenVAF. It works on the RF envelope, taken
from the input and its quadrature (its time derivative over omega), so it makes no harmonics
and uses no event or delay functions. It has three parts:

* The midpoint line, mid = mid0_v + step_mv (code + half/2).
* The gain stage, a current source into gout. Its current is gain_gm_ms times the amplitude a
  at the matched input, times (1 + gain_expand_per_v2 a^2), limited by a Rapp saturation at
  gain_sat_ma. It drives its own load admittance (gain_g_ms, gain_b_ms: Rl, L1 and the stage's
  own capacitance) in parallel with the output stage's input admittance. The instance
  parameter gain_lo selects a second set of the same terms (gain_lo_gm_ms and so on, with a
  fitted smoothness gain_lo_smooth) for the low gain.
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
   * - gain_lo.sp
     - the same with gain_lo high, stepped from -30 to +15 dBm in 1.5 dB steps and fitted up to the first step 3 dB past the stage's own P1dB
     - gain_lo_* terms, with the smoothness fitted too
   * - p1db.sp, p1db_lo.sp
     - benches/p1db.sp and benches/p1db_lo.sp on akiden_top
     - none, only the transistors' OP1dB in each mode that the model is compared with and the code the chain trimmed to
   * - model.sp, model_lo.sp
     - the model at the chain's trimmed code in each mode, the p1db steps continued past its input P1dB
     - the model's OP1dB in each mode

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
79b611b (model against extracted). The model is run at the code the transistors' chain trimmed
to, so both are compared at one code. In high gain it compresses 0.36 to 0.46 dB before the
transistors at every corner, and in low gain 0.01 to 0.59 dB. In low gain the gain stage's own
input P1dB lies at about +5.8 to +7.5 dBm, 7 to 9 dB past the chain's, so the output stage
still sets the chain's knee. To reach 3 dB past its own knee, the gain stage's low-gain run
takes M3's Vds to about 3 V, past the 1.95 V of the kit's models, so gain_lo_sat_ma and
gain_lo_smooth rest on devices outside their model there, and signoff/pending carries it.

==========================================  ========  ========  ========  ========  ========
Term                                        tt        ss_cold   ss_hot    ff_cold   ff_hot
==========================================  ========  ========  ========  ========  ========
Trim code, chain / model                    18 / 18   6 / 6     14 / 14   21 / 21   26 / 26
gain_gm_ms (mS)                             64.2      62.0      57.4      82.1      69.6
gain_expand_per_v2 (1/V2)                   0.514     0.915     0.509     -0.131    -0.139
gain_sat_ma (mA)                            37.5      32.1      32.2      56.8      52.5
gain_pm_deg (deg)                           -6.2      -4.7      -5.9      -1.8      -5.4
gain_g_ms (mS)                              14.9      14.1      13.6      16.6      16.0
gain_b_ms (mS)                              -42.2     -41.8     -41.9     -42.4     -42.5
gain_lo_gm_ms (mS)                          32.0      30.9      28.5      40.9      34.7
gain_lo_expand_per_v2 (1/V2)                0.642     1.143     0.764     -0.168    -0.060
gain_lo_sat_ma (mA)                         27.7      24.3      23.5      31.6      29.9
gain_lo_smooth                              1.13      1.05      1.13      2.57      2.00
gain_lo_pm_deg (deg)                        3.9       4.6       4.3       -6.0      -1.8
gain_lo_g_ms (mS)                           15.2      14.2      13.6      17.8      16.7
gain_lo_b_ms (mS)                           -43.6     -43.2     -43.1     -44.2     -44.2
in_g_ms (mS)                                13.0      15.8      15.0      13.0      10.6
in_b_ms (mS)                                34.9      35.0      33.5      37.0      34.3
in_dg_ms (mS)                               -9.9      -11.9     -10.5     -14.8     -9.9
in_db_ms (mS)                               -8.5      -8.4      -7.1      -8.5      -7.9
out_gain_db (dB)                            8.92      9.71      8.92      10.18     8.22
out_gain_db_per_v (dB/V)                    2.27      2.89      2.09      2.39      1.97
out_sat_v (V)                               0.898     0.847     0.808     1.355     1.190
out_sat_per_v (V/V)                         0.270     0.337     0.251     0.046     -0.048
out_smooth                                  2.33      2.54      2.33      1.25      1.50
out_slope                                   0.227     0.216     0.233     0.000     0.000
out_pm_deg (deg)                            -4.2      -3.9      -2.9      -13.7     -7.4
mid0_v (V)                                  1.0588    0.9088    0.9740    1.1444    1.1932
step_mv (mV)                                -8.78     -7.88     -8.40     -9.29     -9.38
Half-unit step (mV)                         -4.03     -3.70     -3.83     -4.34     -4.24
Midpoint fit error (mV)                     0.43      0.36      0.43      0.48      0.59
Gain-stage fit error (dB)                   0.05      0.02      0.04      0.09      0.12
Low-gain gain-stage fit error (dB)          0.32      0.33      0.25      0.10      0.11
Low-gain AM-PM fit error (deg)              4.9       4.8       4.4       4.9       4.3
Gain stage's own low-gain input P1dB (dBm)  7.5       7.1       7.4       5.8       6.7
Low-gain run, dB past that P1dB             4.5       3.4       3.1       3.2       3.8
Input admittance fit error (mS)             0.31      0.50      0.35      0.19      0.13
Output-stage fit error (dB)                 0.16      0.38      0.20      0.17      0.13
Model's compression, last step              3.5       3.8       4.7       4.8       3.5
The same, low gain                          3.5       3.8       4.7       4.6       3.3
OP1dB, transistors (dBm)                    9.05      8.85      8.18      9.57      8.84
OP1dB, model (dBm)                          8.59      8.39      7.75      9.20      8.48
P1dB error (dB)                             0.45      0.46      0.43      0.37      0.36
Low-gain OP1dB, transistors (dBm)           9.13      9.02      8.32      8.82      8.26
Low-gain OP1dB, model (dBm)                 8.60      8.44      7.77      8.85      8.28
Low-gain P1dB error (dB)                    0.53      0.59      0.55      0.03      0.01
==========================================  ========  ========  ========  ========  ========

The midpoint line has rows of its own. They are judged on model_mid, which runs the sweep deck
alone and fits the line, so its figures come from DC points of the extracted output stage,
mirror and DAC, and the code is the model's own trim of that line. The quantisation row takes
the larger of the half-unit and the step less the half-unit, the most that the held midpoint
can sit from vdd/2 with the half-unit on. The code rows keep the trim yield's 3 sigma inside
codes 2 to 29 (the derivation is beside the rows in signoff/akiden.toml). The figures are from
model_mid in the CI run on commit 79b611b.

====================================================  ==================  =======  =======  =======
Row of the project's own (model_mid)                  Limit               ss_cold  ff_cold  ff_hot
====================================================  ==================  =======  =======  =======
Held quantisation, model_quantisation (mV)            at most 10.5                 4.95     5.14
Model's trimmed code, model_code_top                  at most 27                            26
Model's trimmed code, model_code_bottom               at least 4          6
Midpoint step per code, no row (mV)                   reported            7.88     9.29     9.38
====================================================  ==================  =======  =======  =======

Records too long for CI come from the model as fitted by ``make model-records`` (the model
bench at the five corners, then the records) on the circuits of commit 648ad0c, before the gain
step, and in high gain only. The high-gain terms fitted then were close to those above (at tt
gain_sat_ma 35.8 against 37.5 mA, gain_pm_deg -4.1 against -6.2 degrees, the output stage's
terms the same to three digits). The compression curve goes 5 dB past the input P1dB in 1 dB steps, at the chain's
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
     - Figure that shows it (CI run on commit 79b611b)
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
stage) and idd (supply current), extracted, the CI run on commit 79b611b.

====================================  =====  =======  ======  =======  ======
Figure                                tt     ss_cold  ss_hot  ff_cold  ff_hot
====================================  =====  =======  ======  =======  ======
M1 over Md1 (row: 53 to 67)           58.4   53.5     55.2    64.0     66.6
Stack current (mA)                    5.84   5.21     5.49    6.42     6.79
M3 over Md3                           47.8   41.5     44.1    55.1     58.3
Gain-stage current (mA)               4.79   4.04     4.39    5.53     5.95
Supply current (mA, row: at most 14)  11.3   9.91     10.5    12.7     13.5
Trim code                             18     6        14      21       26
====================================  =====  =======  ======  =======  ======

With one copy opened at a time (``signoff sim signoff/akiden.toml bias_cut --corner tt``,
extracted cells, circuits of commit 79b611b), each stage fails on its own and the other is
untouched:

======================  ==========  ===============  =======  ====  ========
Case                    Stack (mA)  Gain stage (mA)  mid (V)  Code  S21 (dB)
======================  ==========  ===============  =======  ====  ========
Both copies in place    5.84        4.79             0.896    18    16.3
Copy to M1 cut          0.0         4.79             1.359    31    -4.9
Copy to M3 cut          5.85        0.0              0.897    18    -24.2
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
