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

The filter time constant, counted with the gate of XM1 and the capacitance of the poly to substrate, is 11.5 ns during precharge at tt and 14.1 ns at ss_cold on the extracted cell, with the 32 um2 pair. Of the 25 ns (tt) and 30 ns (ss_cold) that the time constants from a DAC switch to the comparator may add up to, this leaves 13.5 ns and 15.9 ns for the DAC output node. A larger pair would slow it further, which is why the latch devices grew instead when the offset needed it.

Each StrongARM output passes through two inverters before the set-reset latch. The first one has a long, weak pull-up, so it trips well below the dip that both outputs make together before they separate.

Sizes
-----

==========================  ========================  ==================================================
Devices                     Size (um)                 Reason
==========================  ========================  ==================================================
XM1, XM2                    W 16, L 2, 2 fingers      32 um2 each, 0.9 mV sigma of pair offset
XM3, XM4                    W 4, L 0.6                2.4 um2, their mismatch was the largest part left
XM5, XM6                    W 2, L 0.3                regeneration
XMT                         W 4, L 0.15, 2 fingers    tail switch
XM7 to XM10                 W 1, L 0.15               precharge of the outputs and the pair's drains
XMBP1, XMBP3                W 0.42, L 0.5             low trip point of the first buffer inverter
XRF1, XRF2, XRT, XRB        W 1.41, 4 x L 54          one 50 kohm unit of four segments, 0.7 mV sigma at the divider tap
XCF, XCB                    12.2 x 12.2               0.3 pF, 10 ns on 25 kohm
==========================  ========================  ==================================================

Layout
------

layout/akiden_comp.tcl draws the cell in 35 by 86 um. The sixteen resistor segments lie in one
row in the order ABCDDCBAABCDDCBA, with a dummy at each end and a guard ring, and XCF and XCB
sit side by side above them in the same orientation. The input pair is placed as dummy, XM1,
XM2, XM2, XM1, dummy, and the latch, precharge and buffer devices are mirrored about the cell's
vertical axis. The tracks are ordered the same way on both sides (tail, drainp, drainn, tail,
vss, and q, latchp, latchn, qb), and clk runs across the full width with clkb on the axis. The
first drawn version had 13.4 mV of offset from its own routing, because the two drains and the
two latch nodes ran beside different neighbours. With the symmetric order the extracted cell
gives -0.03 mV at every corner without mismatch.

.. image:: akiden_comp_layout.png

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

One run takes about 4 s of CPU on the extracted cell.

Results
-------

The figures below are from signoff/akiden_comp.toml (``make signoff``) on the extracted cell.
Nominal devices (``signoff sim signoff/akiden_comp.toml comp --samples 0``):

=========  =========  =========
Corner     offset_mv  decide_ns
=========  =========  =========
tt         -0.03      3.48
ss_cold    -0.03      5.19
ff_hot     -0.03      2.63
=========  =========  =========

With mismatch, 40 fixed-seed samples at each corner:

=========  ==========  ===========  ===================
Corner     Mean (mV)   Sigma (mV)   Mean -/+ 3 sigma
=========  ==========  ===========  ===================
tt         0.33        1.15         -3.13 to 3.80
ss_cold    0.33        1.01         -2.70 to 3.35
ff_hot     0.31        1.23         -3.38 to 3.99
=========  ==========  ===========  ===================

The row holds mean plus and minus 3 sigma within 6 mV, the comparator's share of the midpoint
error budget (*Akiden architecture*, Budgets), which includes the ratio error of the divider and
the kickback. With 300 samples at ff_hot (``signoff sim signoff/akiden_comp.toml comp --corner
ff_hot --samples 300``) the sigma was 1.24 mV. The decision takes at most
5.2 ns (ss_cold), far inside the 50 ns to the sampling edge.

The failures met while designing the cell are in the design notes.
