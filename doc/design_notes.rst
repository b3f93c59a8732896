Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The runs named are
``signoff sim signoff/akiden.toml BENCH`` at the corner given, on the schematic, unless an entry
says otherwise.

Output devices need more width than planned
-------------------------------------------

*Akiden architecture* (Output stage) put vb1 near 0.6 V. A nfet_01v8 at 6 mA does not get there at any useful width: the
first cut in 5 um fingers needed 0.74 V at tt and 0.81 V at ss_cold, where vdd/2 is 0.855 V,
so vg2 = mid + Vgs2 had only a few tens of millivolts left below the supply. Wide fingers lower
the threshold (narrow-width effect), so M1 and M2 are 60 fingers of 12 um. Their Vgs at the
stack current is then 0.733 V at tt, 0.806 V at ss_cold and 0.669 V at ff_hot, and the drop the
DAC must supply, vdd/2 - Vgs2, runs from 49 mV (ss_cold) to 276 mV (ff_hot) in a DC bisection
of vg2. The DAC was resized for that span (see the two entries on the trim codes below).

L1 resonated at 1.9 GHz
-----------------------

With the 3.7 nH of *Akiden architecture* (Gain stage and passives), the gain stage peaked at 1.9 GHz and S21 at 2.44 GHz was 3 dB down
from its peak. The two output gates, each behind a 2 pF coupling capacitor, load gout with about
1.7 pF. L1 is 1.8 nH, which centres the gain stage's response at 2.3 to 2.4 GHz (sparam, tt).

Gain-stage load resistor
------------------------

The first cut of the load resistor across L1 was a 20 um wide res_generic_po square, 2.4 ohm,
and S21 came out at -8 dB (sparam, tt). At 1.66 squares of 1 um (85 ohm at the operating point) S21 is 19.6 dB.

DAC unit current below target
-----------------------------

The first PMOS mirror in akiden_mirror had 2 um wide diodes at 20 uA each, and their Vsg left
the copying device and the nfet feeding it at different drain voltages. The DAC units came out
at 1.2 to 1.6 uA instead of 2 uA. The PMOS devices are 8 um wide now, and the DAC was sized
from the measured unit current rather than the ratio.

IM3 came from the tub diode's model, not the circuit
-----------------------------------------------------

The first cut modelled M2's tub with the kit's parasitic diodes (pw2dn from mid to vdd,
ps2dn from vss to vdd). In the ip3 bench IM3 then hardly moved with drive (-68.7 dBm at -30 dBm
per tone, -69.0 dBm at -36 dBm, slope -0.44 at tt), IM5 and IM7 came within 5 dB of it, and
the figure changed by up to 14 dB between 0.5, 1, 2 and 4 ps steps and between trapezoidal and
gear integration, so the bench gave no OIP3. The output stage alone, driven by an ideal
two-tone source, showed the same comb of products, while one output device alone was clean.
Taking the pw2dn diode out made it clean (IM3 -108.8 dBm in that run), and so did a copy of
the kit's diode model with its series resistance set to zero or to 100 times the kit's value.
The diode driven alone from an ideal source was clean too. We did not find why the kit's value
disturbs the transient, but both junctions stay reverse biased, so akiden_output now carries
their capacitance at bias (290 fF and 140 fF at tt) as plain capacitors in a labelled group.
With that, IM3 follows a 3:1 slope from -36 to -30 dBm (2.86 at tt), and 4 ps at reltol 1e-5
agrees with 1 ps within 0.3 dB. The bench keeps 2 ps and reltol 1e-6. The drawn cell will bring
the real junctions back through extraction, so this is to be checked again then.

M2 delivered less RF current than M1
------------------------------------

Once the IM3 artefact was gone, the ratio of M2's to M1's RF drain current was 0.90 at tt and
0.83 at ff_cold (p1db). mid keeps about 7% of the gate drive in an AC sweep, which degenerates
M2. Cc2 is 2.45 pF against 2 pF for Cc1, which gives 0.97 to 1.04 over the corners. At 2.6 pF
OP1dB fell by 0.3 dB at ff_cold, and at 2.3 pF the ratio at ff_cold was 0.92.

The offset sink left too few codes at the bottom
------------------------------------------------

With one always-on offset unit and a 6 kohm Rdac, calib at ss_cold with 8 samples trimmed to
codes 1 to 5, below the 2 the trim range must keep. One sample took code 1 with mid 9.6 mV
above vdd/2, where a comparator offset of about 2.4 sigma had cleared bit 1. The need at
ss_cold is only about five steps, and the comparator and the DAC took up to two codes of it, so
an offset sink sized to leave two codes below the smallest need comes to nothing. The DAC has
no offset sink now.

The unit current's common error spread the top codes
----------------------------------------------------

Without the offset sink, calib at ff_cold gave codes 22 to 30 over 8 samples. The error common
to every unit (the copy of the reference in akiden_mirror, the PMOS 5:1 and the bank of DAC
diodes) was about 8%, which is 2 codes at the top of the range. The unit sinks and the DAC
diodes went from 1 x 2 um to 2 x 4 um, and Rdac to 5.9 kohm. The codes are now 3 to 6 at
ss_cold, 22 to 26 at ff_hot and 21 to 28 at ff_cold over 8 samples. The untrimmed error still
has a 15 mV sigma, mostly from the reference copy, which only a larger reference device would
reduce.

ngspice traps met in the benches
--------------------------------

``>`` inside ``let`` is taken as output redirection, so the trim compares with ``gt``. A
``.save`` list also limits what ``op`` keeps, so every deck that trims saves ``v(xdut.mid)``.
The midpoint is a net of akiden_top, so it is ``xdut.mid``, not ``xdut.xcore.mid``.

Comparator: Reference slower than the filter
--------------------------------------------

The first cut had a 5 kohm, 2 pF filter and a reference of two 60 kohm units with a 2 pF bypass, a 60 ns time constant. The filtered mid recovered from each kick before the next decision and the reference did not. inn sat 2.8 mV above vdd/2 at every decision. Building all four resistors from one unit and making the capacitors equal fixed it.

Comparator: Filter slower than its capacitor
--------------------------------------------

With 0.4 pF, the 66 fF gate of XM1 and the substrate capacitance of the resistors brought the time constant to 15.4 ns at ss_cold. XCF and XCB went down to 0.3 pF.

Comparator: Hysteresis from the set-reset latch
-----------------------------------------------

With the NAND inputs on the StrongARM outputs, their load depended on the held state. After a run of high decisions the comparator still read high with mid 0.9 mV below the reference, and the bisection in the testbench ran to one side. We added the two inverters on each side. A staircase up and then down in 0.1 mV steps at tt and ss_cold now flips at the same step in both directions.

Comparator: Offset of a 4 um2 pair
----------------------------------

With W 4 and L 1, sigma was 2.3 mV at ss_cold over 20 samples. Doubling the length of the latch devices changed nothing, while sigma followed the area of the pair. The pair went to 8 um2 and sigma to 1.6 mV over the same samples.

Comparator: Pulse on cmp near metastability
-------------------------------------------

At ff_cold, a decision at zero input put a 0.6 ns pulse on cmp while clk was low. Both StrongARM outputs dip together before they separate, and at zero input the dip crossed the trip point of minimum-length buffer inverters. Lengthening their pull-ups to 0.5 um removed it, for about 0.3 ns of delay.
