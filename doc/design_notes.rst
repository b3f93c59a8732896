Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The runs named are
``signoff sim signoff/akiden.toml BENCH`` at the corner given, on the schematic, unless an entry
says otherwise.

Output devices need more width than the plan gave them
------------------------------------------------------

The plan put vb1 near 0.6 V. A nfet_01v8 at 6 mA does not get there at any useful width: the
first cut in 5 um fingers needed 0.74 V at tt and 0.81 V at ss_cold, where vdd/2 is 0.855 V,
so vg2 = mid + Vgs2 had only a few tens of millivolts left below the supply. Wide fingers lower
the threshold (narrow-width effect), so M1 and M2 are 60 fingers of 12 um. Their Vgs at the
stack current is then 0.733 V at tt, 0.806 V at ss_cold and 0.669 V at ff_hot, and the drop the
DAC must supply, vdd/2 - Vgs2, runs from 49 mV (ss_cold) to 276 mV (ff_hot) in a DC bisection
of vg2. The DAC was resized for that span: 6 kohm, a 1.4 uA unit from the mirror and one
offset unit, about 8.5 mV a step. The sparam bench's trim then gives codes 4 (ss_cold),
8 (ss_hot), 14 (tt), 23 (ff_cold) and 22 (ff_hot), inside the 2 to 29 that the plan asks for.

L1 resonated at 1.9 GHz
-----------------------

With the plan's 3.7 nH, the gain stage peaked at 1.9 GHz and S21 at 2.44 GHz was 3 dB down
from its peak. The two output gates, each behind a 2 pF coupling capacitor, load gout with about
1.7 pF. L1 is 1.8 nH, which centres the gain stage's response at 2.3 to 2.4 GHz (sparam, tt).

Gain-stage load resistor
------------------------

The first cut of the load resistor across L1 was a 20 um wide res_generic_po square, 2.4 ohm,
and S21 came out at -8 dB (sparam, tt). At 80 ohm (1.66 squares of 1 um) S21 is 19.3 dB.

DAC unit current below target
-----------------------------

The first PMOS mirror in akiden_mirror had 2 um wide diodes at 20 uA each, and their Vsg left
the copying device and the nfet feeding it at different drain voltages. The DAC units came out
at 1.2 to 1.6 uA instead of 2 uA. The PMOS devices are 8 um wide now, and the DAC was sized
from the measured unit current rather than the ratio.

Two-tone runs were not converged at 4 ps
----------------------------------------

At a 4 ps maximum step and reltol 1e-5 the ip3 bench gave IM3 of -61.7 dBm at -30 dBm per tone
and -85.8 dBm at -36 dBm, a slope of 4. At 2 ps and reltol 1e-6, trapezoidal and gear
integration agree with each other and give -68.7 and -69.0 dBm. The bench now runs at 2 ps
and reltol 1e-6.

IM3 cancels between -36 and -30 dBm
-----------------------------------

With the converged settings, IM3 hardly moves between -36 and -30 dBm per tone (slope -0.44
at tt), so the ip3 bench gives no OIP3. The output devices sit in moderate inversion: they
expand at low drive (the stack's DC current rises from 6.9 to 9 mA at P1dB) and compress
later, and the two terms cancel near -33 dBm. The small-signal OIP3 extrapolated from -42 dBm
is only about 9 dBm. Halving the output devices to 360 um made it worse (about 2.6 dBm at
-38 dBm). The row stays open in signoff/pending.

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
