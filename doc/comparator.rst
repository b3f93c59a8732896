Comparator
==========

akiden_comp tells the calibration controller, once per clock period, whether the midpoint of the output stack is above half the supply. It is a StrongARM latch with an nfet_01v8 input pair, followed by a NAND set-reset latch and an output buffer. The cell inverts clk itself, so the StrongARM is precharged while clk is high and evaluates on the falling edge. The controller takes cmp on the next rising edge, 50 ns later. The set-reset latch holds cmp through the precharge, and cmp only moves while clk is low.

Ports
-----

======  =========  ==========================================================
Pin     Direction  Description
======  =========  ==========================================================
vdd     supply     1.71 to 1.89 V
vss     supply     ground
clk     input      10 MHz calibration clock, decision on the falling edge
mid     input      output-stack midpoint, compared with vdd/2
cmp     output     full-swing CMOS, high when mid is above vdd/2
======  =========  ==========================================================

Design
------

The positive input is mid through a low-pass filter (XRF1 and XRF2 in parallel, with XCF). The negative input is the tap of a divider of two res_high_po units (XRT, XRB) with the bypass XCB. All four resistors are the same 50 kohm unit and the two capacitors are equal, so both gates see 25 kohm and 0.3 pF. The divider draws 15 to 22 uA over the corners.

That symmetry is what keeps kickback out of the decision. Each time the input pair turns on, its channels take charge from the gates, and they give it back at precharge. This moves inp and inn together by about 50 mV at tt (70 mV at ff_hot). Because both nodes have the same impedance, they recover together, and the kick stays common mode. For 20 samples at tt and at ss_cold we compared the cell with a copy whose inputs were driven directly, and the RC networks moved the decision by 0.1 to 0.5 mV. The 25 kohm in front of XCF keeps this charge off mid itself.

The filter time constant, counted with the gate of XM1 and the capacitance of the poly to substrate, is 9 ns during precharge and 10 ns during evaluation at tt. At ss_cold it is 11 and 12.4 ns. Of the 25 ns (tt) and 30 ns (ss_cold) that the time constants from a DAC switch to the comparator may add up to, this leaves 15 ns and 17.6 ns for the DAC output node.

Each StrongARM output passes through two inverters before the set-reset latch. The first one has a long, weak pull-up, so it trips well below the dip that both outputs make together before they separate.

Sizes
-----

==========================  ========================  ==================================================
Devices                     Size (um)                 Reason
==========================  ========================  ==================================================
XM1, XM2                    W 8, L 1, 2 fingers       8 um2 each, the pair sets the offset
XM3, XM4, XM5, XM6          W 2, L 0.3                regeneration, their mismatch did not show
XMT                         W 4, L 0.15, 2 fingers    tail switch
XM7 to XM10                 W 1, L 0.15               precharge of the outputs and the pair's drains
XMBP1, XMBP3                W 0.42, L 0.5             low trip point of the first buffer inverter
XRF1, XRF2, XRT, XRB        W 1.41, L 216             one 50 kohm unit, 0.7 mV sigma at the divider tap
XCF, XCB                    12.2 x 12.2               0.3 pF, 10 ns on 25 kohm
==========================  ========================  ==================================================

The estimated wire loads are CW1 to CW16 (1 to 10 fF) and are removed once the cell is drawn.

Testbench
---------

benches/comp.sp drives mid through 10 ohm with 30 pF to ground, like the source follower of the output stack, and the clock through 100 ohm with 1 ns edges. It finds the threshold by a bisection on mid inside one transient. After each rising edge mid moves down when cmp is high and up when it is low, by a step that halves every cycle from 16 mV to 31 uV. It then places mid 1 mV below, above and below that threshold.

======================  ==============================================================
Figure                  Meaning
======================  ==============================================================
offset_mv               mid minus vdd/2 at which cmp turns high, to within 0.03 mV
decide_ns               clk falling to cmp at half supply, at 1 mV, slower of both edges
icomp_ua                mean vdd current over ten periods, divider included
======================  ==============================================================

One corner takes about 2.5 s of CPU.

Results
-------

Nominal devices:

=========  =========  =========  ========
Corner     offset_mv  decide_ns  icomp_ua
=========  =========  =========  ========
tt         0.03       1.53       19.7
ss_cold    0.03       2.32       17.0
ss_hot     0.03       2.00       16.3
ff_cold    0.03       1.16       24.4
ff_hot     0.03       1.13       23.6
=========  =========  =========  ========

With mismatch:

=========  =======  ================  =====  ===============
Corner     Samples  offset_mv         Sigma  Worst decide_ns
=========  =======  ================  =====  ===============
tt         8        -2.66 to 1.91     1.57   1.55
ss_cold    8        -3.03 to 2.66     1.85   2.36
tt         40       -4.34 to 5.09     2.00   1.56
ss_cold    40       -4.16 to 4.28     1.90   2.37
=========  =======  ================  =====  ===============

Three sigma over 40 samples is 6.0 mV at tt and 5.7 mV at ss_cold, against 10 mV in the error budget, and this already includes the ratio error of the divider and the kickback. At ss_cold the delay is 2.0 ns at 10 mV and 3.4 ns at 0.1 mV, so regeneration is far inside the 50 ns to the sampling edge. The supply crossings give 1.57 ns at ss, -40 C and 1.89 V, and 1.46 ns at ff, 85 C and 1.71 V.

In the waveforms of all five corners every cmp edge comes 0.9 to 7.7 ns after a falling clock edge. The slowest is the first decision of a run, which is made at exactly zero input. The one edge while clk is high is the set-reset latch leaving the operating point in the first 5 ns of a run, which only happens in simulation.

The failures met while designing the cell are in the design notes.
