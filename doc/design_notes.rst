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
agrees with 1 ps within 0.3 dB. The bench keeps 2 ps and reltol 1e-6. Magic's extraction of the
drawn cell gives no diode for the tubs, only their area capacitance (about 95 fF from each
p-well to its deep n-well and 256 fF from both deep n-wells to the substrate), so the stand-in
capacitors went out of the schematic with the wire loads. On the extracted cell, ip3 gives IM3
slopes of 2.99 to 3.00 at every corner.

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
diodes went from 1 x 2 um to 2 x 4 um, and Rdac to 5.9 kohm. That gave codes 3 to 6 at
ss_cold, 22 to 26 at ff_hot and 21 to 28 at ff_cold over 8 samples, still too wide for the
range (the next two entries).

The output swing reached the gain stage's ground
------------------------------------------------

Once the package bond wires were in every bench, sparam at tt gave S21 16.9 dB and K 1.13 at
1.95 GHz, and K at ff_cold was 1.12 at 10 GHz. With the vss bond wire made ideal, K rose to 44,
so the feedback ran through the gain stage's ground. The end capacitance of L2 and L3 and the
wire loads of d1, d2 and out sat on the substrate, which is vss. L2 and L3 now lie over a
patterned shield on vss_pa, and d1, d2 and out run over a vss_pa shield in akiden_output. Ct1
and Ct2 went to 0.75 pF to retune the tanks with the package. On the schematic that gave S21
18.2 dB and K 1.52 at tt, and 20.3 dB and K 1.36 at ff_cold.

Substrate bounce reached M3's body
----------------------------------

With akiden_output drawn and extracted, K at ff_cold fell to 1.03 at 6.5 GHz and S21 at tt to
16.0 dB. The extraction puts 630 fF between vss_pa and the substrate (mostly the shield and the
bottom plates of Cmid and Cdec1) and 378 fF between vdd_pa and the substrate (the deep n-wells
and their rings). With the vss bond wire ideal K was 9.1 at ff_cold, and with the bodies of M3
and M4 on an ideal ground it was 2.2, so the output stage's ground bounce reached the gain
stage through M3's body. M3 now sits in its own deep n-well tub with its body on src, and the
schematic carries the tub's junctions at bias (95 fF src to vdd, 130 fF vdd to vss). K is then
1.08 at ff_cold and 1.10 to 1.16 at the other corners, all at the 10 GHz edge (sparam on the
extracted output stage, DAC and mirror). These were tried and not taken:

- M4 in a tub as well: K 1.09 at ff_cold, no better.
- 10 and 19 ohm in series between the gain stage and the output stage's gates: K 1.10 and 1.16
  at ff_cold, for 2.4 and 4.4 dB of S21.
- The vss_pa shield taken out: K 0.81 at ss_hot at 1.85 GHz.
- Ct1 and Ct2 down to 0.51 pF to bring S21 back: K 0.24 at tt at 1.9 GHz, where S22 came within
  0.2 dB of total reflection.

The drawn drains carry about 250 fF against the 40 fF estimated for them, which lowered S21 at
tt to 16.4 dB. It still meets its limit at every corner with 3.7 dB or more to spare. The
response peaks near 2.0 GHz, about 5 dB above the in-band gain at tt (sparam plot in the
datasheet), and the peak did not follow L1: at 1.5 and 1.6 nH instead of 1.8 nH, S21 at
2.44 GHz rose by only 0.4 and 0.3 dB (tt). The output tanks carry Co and the drain loading as
well as Ct, and retuning them (Ct down to 0.51 pF, above) cost the stability margin, so the
tuning is left as it is.

The reference copy spread the unit current
------------------------------------------

With the larger units, an operating-point trim over 40 samples at ff_cold (codes 19 to 29, sigma 2.46) showed the unit current spread by
9.1%, nearly all of it from XM11, a single 12/0.15 finger copying the reference finger (the
correlation with the code was -0.97). The PMOS 5:1 and the DAC diodes added 1.8% and 1.7%. A
long 20/2 diode and copy in place of the two short fingers brought the spread to 2.9% and the
code to 23 to 27 (sigma 0.92).

A copy of iref did not track the need
-------------------------------------

With the long copy, the operating-point trim at ff_hot came to code 30. The short copy had been
carrying the top of the range by accident: its drain sat under the PMOS diodes, about 0.6 V above
the reference finger's, and at ff_hot and 1.89 V its channel-length modulation raised the unit
current by about a quarter (2.12 uA against 1.74 uA at tt). An exact copy lost that, while the
need (vdd/2 - Vgs2) grows at ff_hot and Rdac is at its low corner there.

The DAC diodes are now fed from vdd through XRref, a res_high_po of Rdac's width. The unit
current is (vdd - Vgs)/Rref, so the step Iu Rdac loses the resistor's corner and temperature
coefficient and grows where Vgs is low, as the need does. An operating-point trim over 40
samples gives codes 4 to 6 at ss_cold and 24 to 26 at ff_hot (sigma 0.47 and 0.49), and 16 at tt.
The iref chain is now the reference finger alone, which also saves the 100 uA of the copy.
Because the step now grows with vdd, the held midpoint follows vdd less: at ff_hot the drift
fell from 422 to 246 mV per volt in the drift bench.

Gain-stage load resistor ran hot
--------------------------------

At 1 um wide, the 85 ohm load resistor carried 3.4 mA rms per um at the p1db bench's last step
at tt. At 10 um it was 0.50 mA/um at ff_cold, on the limit, so it is 12 um wide and 19.92 um
long, which gives 0.37 mA/um at ff_cold.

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

Comparator: Offset over 6 mV at 3 sigma
---------------------------------------

Once the cell had its own row (mean plus and minus 3 sigma within 6 mV over 40 samples), the
schematic with the 8 um2 pair gave -7.0 to 6.1 mV at ff_hot. The pair went to 18 and then
32 um2 at the same W/L, and the extracted cell still gave 6.4 mV at ff_hot. The latch devices
XM3 and XM4 (1.1 mV sigma) and the divider (0.8 mV) were then the larger part, and a bigger
pair would have slowed the input filter past 14 ns at ss_cold. XM3 and XM4 went from W 2, L 0.3
to W 4, L 0.6, which gives -3.4 to 4.0 mV at ff_hot and adds 1.1 ns to the decision at ss_cold.

Comparator: Offset from the routing
-----------------------------------

The first drawn comparator had 13.4 mV of offset with no mismatch at all. drainp ran beside
vss and drainn beside tail, latchp beside clkb and latchn beside q, and clk crossed only one
half of the cell. The tracks are now in the same order on both sides of the axis, and the
extracted cell gives -0.03 mV without mismatch.

Comparator: LVS across the mirror axis
--------------------------------------

The east half of the first drawn comparator reused the west half's routing, which put XM4's
source and XM10's drain on drainp and merged XM9 with XM10. Each side now has its own drain
track.

Layout: Port labels inside generated cells
------------------------------------------

The first DAC layout labelled vdd on the resistor's contact, which lies inside the
generator's subcell, and signoff extract reported that the port vdd had no label on a drawn
shape of the top cell. Every port is now labelled on metal painted in the top cell.

Layout: Small metal islands
---------------------------

Unused gate contacts of the DAC switches (0.067 um2 of metal1) and the metal3 pads under the
via stacks in the mirror (0.4 x 0.4 um) were under the minimum areas (met1.6, met3.6). They
were widened to 0.6 x 0.23 um and 0.4 x 0.7 um.

Layout: MIM spacing
-------------------

In the output stage, one coupling-capacitor unit came 0.71 um from the next array (capm.2a
asks 0.84 um), and gate via stacks and a plate via in the mirror sat 0.6 to 1.3 um from a MIM
(capm.11 asks 1.34 um to unrelated metal3). The arrays and vias were moved apart.

Layout: MIM arrays with loose bottom plates
-------------------------------------------

The generator's nx and ny array of MIM units joins the units within a column but leaves the
columns' bottom plates apart, so three of the four columns of each mirror filter capacitor
floated and LVS failed. A metal3 sheet under each array now joins the bottom plates. The output
stage's arrays are built the same way from single units.

Layout: Rdamp shorter than the generator draws
----------------------------------------------

The kit's res_generic_po generator draws nothing shorter than 1.65 um, so Rdamp (w 34, l 1)
came out 1.65 um long. It is now 56.1 by 1.65 um, the same 1/34 of a square (about 1.4 ohm),
and the schematic follows.

Layout: n-well painted over a p+ tap
------------------------------------

In Magic's sky130 technology, n-well painted over p+ tap diffusion turns the tap into n+. Each
output tub's n-well is therefore a ring drawn outside its p-well tap.

Layout: Wide-metal spacing
--------------------------

Widening the output devices' gate exits to 4 um made the gate ring wide metal next to the
outer source strip, 0.27 um away where met1.3b asks 0.28 um. The ring's side bars were pulled
back.

Layout: A via enclosure check that only Magic's build caught
------------------------------------------------------------

A vss line in the DAC started exactly at a guard ring's mcon (met1.4). Magic's DRC on the cell
while it was built found it, and a full-rules check of the GDS read back did not, so the DAC
and mirror scripts print Magic's own DRC count into their build logs.

Whole bench: time step too coarse with the controller in kit cells
------------------------------------------------------------------

With the controller as the stock flow's synthesised cells, the solver took up to 36 ps steps
in the whole bench's gain window, and measure.whole, which needs 16 points a period of the
2.44 GHz tone, refused the run (whole, tt). A spare PWL source with a corner every 20 ps from
the start of the tone now bounds the step there. A 20 ps limit for the whole run would have
cost the calibration part several times its time.

Gain-stage mirror fault on the wrong side of the mirror
-------------------------------------------------------

The first planted mirror fault gave the mirror's reference finger XM10 ten fingers. That lowers
the ratio to 1:4, the gain stage falls to 0.5 mA and idd reads 1.6 mA, so no row fails. The
fault now gives M3, the gain stage's side of the same mirror, ten times its fingers, which
raises idd to 45 mA (fault gain_mirror_x10, tt).

ngspice notes split the model bench's printed lines
---------------------------------------------------

A "Starting dynamic gmin stepping" note, written to stderr unbuffered, landed in the middle of
a midpoint value printed on stdout, and the midpoint fit read 0.9 V as 0. The model bench now
keeps ngspice's stderr in a file of its own.

Model: a plain Rapp gain stage missed the P1dB
----------------------------------------------

Measured in place, the gain stage's gain rises from 6.2 to 10.5 dB (tt) as the output stage
compresses, because the Miller capacitance of the output gates falls and the gain stage's load
lifts. A gain stage with only its own Rapp saturation cannot rise, and the model compressed
early. The model now carries gain_lift, which raises the gain stage's gain in step with the
output stage's compression, and the model's P1dB is within 0.09 dB of the transistors' at
every corner (model bench). The output stage's knee was first made to follow the smaller of
mid and vdd - mid, but its saturation rises with mid over the whole code range, since M1 runs
out of headroom first, so the knee follows mid.

Model: gain_lift was fitted on the chain it was judged against
--------------------------------------------------------------

gain_lift and the other gain-stage terms came from akiden_top driven from 50 ohm into 50 ohm,
the chain whose P1dB the model was then compared with. With gain_lift at 0 the model's P1dB
was 1.6 to 2.1 dB below the transistors' at every corner, so the agreement rested on a factor
taken from the chain. The model bench now fits every term from block runs. akiden_gain runs
alone with Lg, its bond wires, L1 and its mirror copy, into a resistor and capacitor that stand
for the output stage's input. The output stage's input admittance against drive comes from the
output stage's own run, from the current into gin over the voltage at gin. In the model the gain
stage is a compressing current source into its own load admittance plus that input admittance,
whose Miller part falls as the output stage compresses, and the amplitude at gout is solved
from the two. The first fit of this form met model_p1db at every corner, 0.20 to 0.55 dB low
(model bench on the schematics, before the bias cells were redrawn), so no further attempt was
needed. On the extracted cells the model compresses 0.45 to 0.77 dB before the transistors
(CI run on commit 180184c). Its OIP3 is less faithful, 16.1 to 22.7 dBm against the
transistors' 18.3 to 19.7 dBm (``make model-records``), since the gain stage's fitted expansion
and the output stage's knee only approximate the third-order products.

Bias copies low at ss_cold
--------------------------

The first cut of the current-carrying mirror used 8/1 um nfets and 12/1 um pfets. At ss_cold
the pfet threshold is near 1.15 V, so the pfet diodes left the nfet copies' drains at 0.28 V
against the reference's 0.83 V, and the pfets' mismatch put sigma near 1.8%. The copies' mean
minus 3 sigma came to 0.88 of iref (mirror_copy, ss_cold, 30 samples). The devices are now
2 um long and the pfets four 16 um fingers a side, which raises the copies' drains to 0.38 V
and holds both copies within 0.93 to 1.02 of iref at tt, ss_cold and ff_hot, the three corners
at which akiden_mirror's rows run.

K fell with M3's diode bypassed to src
--------------------------------------

With the bias carried as currents, K at the 10 GHz edge fell from 1.08 to 1.04 at ff_cold and
from 1.13 to 1.07 at tt (CI run on commit 180184c). Neither the wider load resistor nor the
drawable Rdamp moved it (sparam, ff_cold, each undone in turn). With M3's diode bypass taken
to vss instead of src, K came back to 1.08, so the 2 pF bypass tied the capacitance of the
mirror's pfet output drains to src and loaded the degeneration. The bypass must stay on src
(src's RF swing would otherwise be rectified across the diode), so a 3.3 kohm res_high_po now
sits between the bias port and the diode node. K is then 1.08 (ff_cold) to 1.16 (ff_hot), and
the gain stage's current falls by 0.4% (sparam and idd, extracted cells). The pfet output loses
0.33 V of its headroom and keeps 0.57 V at ss_cold.

Layout: latch-up spacing in the mirror rows
-------------------------------------------

With 16 um fingers tapped on one side only, parts of the mirror's devices lay more than 15 um
from a tap (LU.2 and LU.3). Each row now sits in its own tap ring.

Layout: the DAC's diode drain strip
-----------------------------------

Taking each diode's drain to the vbdac track on metal1 passed 0.12 um from the source metal
(met1.2). Each diode now ties its drain to its gate inside the device, and only the gate
reaches the track.

Layout: the mirror's and the DAC's tap rings
--------------------------------------------

The first tap rings broke li.3 and licon.7 at their corners, and in the DAC also where the ring
met the array's bottom rail. The strips now overlap at the corners, and the contacts stop short
of the corners and crossings. A square via1 on M1's 0.23 um diode drain strip broke via.5a, so
it is 2 um long. In the DAC the via stack on the vbdac riser broke the metal3 minimum area and
got a wider metal3 pad, and LVS missed vdd while its label sat on a generator subcell's pad, so
the label is on a top-cell bridge.

bias_cut read the gain stage's current through L1
-------------------------------------------------

Taken through L1, the gain stage's current read 4.50 mA against M3's 4.70 mA, because L1's
series resistance sends part of it through Rl. The bench takes M3's drain current, as idd does.

Gain-stage load resistor at the longer p1db steps
-------------------------------------------------

Once the p1db steps ran to -2 dBm available, 3 dB past the input P1dB everywhere, the 12 um
load resistor carried 0.59 (tt) to 0.79 (ff_cold) mA rms per um at the last step, over the
0.5 mA per um that the resistor is held to there. It is 20 um wide and 33.2 um long now, the
same 1.66 squares, and carries 0.47 mA rms per um at ff_cold on the schematic (p1db, ff_cold)
and 0.41 on the extracted cells (CI run on commit 950dd8a).

Rdac slip lowers the step to a seventh
--------------------------------------

Rdac at a tenth of its length keeps its two heads, about 220 ohm of its 5.97 kohm, so the step
falls to 0.14 of its value and not to a tenth (dac_step on the extracted, patched cell: 9.70 to
1.38 mV at tt). 31 codes then span about 43 mV, far short of the need, which is what the fault
must show.

CI wall time
------------

The Rdac fault used to fail mid_error, and signoff reran that row's 40 calib samples one after
another, about 40 s each, so the fault alone added close to half an hour to CI. It now aims at
the model's step range row, one model run at ff_hot, where the slip takes the step from 9.4 to
about 1.3 mV a code. The whole bench held a 50 ps step limit over its whole 1.68 us, although
only its 20 ns gain window needs fine steps, and a PWL source with a corner every 20 ps already
bounds the step there. Without the global limit it takes 162 s instead of 360 s at tt on the
schematic, with the same done cycles, code, midpoint error and gain.

Diode fingers did not copy their arrays
---------------------------------------

Drawn as 12 um fingers in the middle of M1's and M3's arrays, the diodes were meant to set 1:60
and 1:40. On the trimmed operating point M1 ran 60.8 (ss_cold) to 74.6 (ff_hot) times its
diode's current and M3 40.5 to 57.1 times, so the stack drew 6.0 to 7.6 mA and the supply about
13.9 mA at ff_hot. Each diode sits at its own Vgs, 0.67 to 0.81 V, while M1's drain sits at
mid and M3's at vdd less M4's Vgs, and at L 0.15 um that difference in Vds moves the current a
lot, most at the fast corners where Vgs is lowest and the supply highest.

Sizing cannot narrow the spread, only move it. For M1 it is narrow enough: at 13.7 um the diode
puts M1 at 53.5 (ss_cold) to 66.6 (ff_hot), inside the 53 to 67 that its row m1_ratio allows,
with about 1% to spare at each end. The spread on the extracted cell is 1.24 against the row's
1.26, so a change that widens it (a longer trim range, a lower mid) will show there first. M3's
spread is wider, and a lower cascode bias or a replica of the cascode had no room at ss_cold
and 1.71 V, so its diode is sized for 4.0 mA at ss_cold (11.7 um) and the supply current is
held to 14 mA at every corner by the row idd_corners. It reads 13.3 mA at ff_hot. Both
figures are from sparam and idd at the five corners on the extracted cells, circuits of commit
7dfd15e.

Bias copy to M1 without isolation
---------------------------------

The copy to M3 already passed a 3.3 kohm res_high_po ahead of its bypassed diode node, but the
copy to M1 went straight onto its 2 pF bypass. The mirror's pfet drains sit in an n-well on
vdd, so that bypass tied about 0.1 pF from vdd to vss_pa across the domains that the package
keeps apart. XRiso in akiden_output now does for M1 what XRiso in akiden_gain does for M3, and
akiden_core carries 40 fF and 30 fF for the two routes. mirror_copy's stand-ins now put the
same res_high_po in front of each diode. K at ff_cold is 1.085 on the extracted cells (sparam,
circuits of commit 7dfd15e), against 1.083 before, a run that also carried the old diode sizes,
so the isolation's own share of that is not separated.

Model: terms with no meaning at the fast corners
------------------------------------------------

At ff_hot the gain stage's block run never saturated, so its fitted saturation came out at
1513 mA and the lag at full saturation at -5296 degrees. M3's bias does not bound it, because
driven hard the stage goes class AB (at ff_hot its mean current reaches about three times its
5.9 mA bias at the top step). gout cannot swing further below its DC level than that level, so
gain_sat_ma is now held to gout's DC level times the admittance there, and the fit log says when
it sits on that bound (ff_cold and ff_hot). A lag past 90 degrees fails the bench. The output
stage's terms had come partly from drive past 1.95 V on M2, and are now fitted only over the
steps that keep M1 and M2 within it. model_p1db went from 0.45 to 0.78 dB to 0.38 to 0.52 dB
(model bench, circuits of commit 422d035).

Rdac slip left the code row without a figure
--------------------------------------------

With the code rows on the model bench, the Rdac slip trimmed to code 31, where mid sits far
above vdd/2 and M1's Vds passes 1.95 V after 1.5 dB of compression. Too few steps were left to
fit the input admittance, the bench stopped, and signoff judged the row on no figure. The code
and quantisation rows now sit on model_mid, which fits the midpoint line from the DC sweep
alone, so the slip fails model_code_top on its value (31 against 27) and the faults check reruns
one sweep of a few seconds.

Passband below the band, and the retunes tried
----------------------------------------------

As drawn, the output tanks resonated with the drains' extracted capacitance near 1.9 GHz and
gout's tank (L1 with the output stage's gates) near 2.0 GHz, so S21 peaked at 1.93 to 2.03 GHz,
about 5 dB above its value at 2.44 GHz, and fell by about 1 dB across the band. Adding the RF pad
bond wires also took S11 at tt from -17.1 to -10.7 dB. Lg came down from 4.3 to 3.2 nH, since
the input wire's 1 nH is now part of the match, and S11 at tt is back under -16 dB.

Moving the band up costs the output stage's efficiency, so the retune follows an order:
the specification's rows and K with the whole package, then drain efficiency at P1dB of at least
35% at every corner (drain_eff_corners), then M1 to M4 within 1.95 V at P1dB (device_stress),
and only then the peak and flatness, which are stretch rows. Each trial below ran the sparam
and p1db decks at the five corners on the extracted output stage of the layout named, with the
change made in a copy of the netlist. The ranges run over the corners, K is the least from 0.1
to 10 GHz, and the device voltage is the largest peak Vds or Vgd of M1 to M4 at P1dB.

.. list-table::
   :header-rows: 1

   * - Trial
     - S21 (dB)
     - Peak (GHz)
     - Flatness (dB)
     - K
     - OP1dB (dBm)
     - Drain efficiency (%)
     - Device (V)
   * - As drawn with the pad wires (L1 1.8 nH, L2 = L3 2.8 nH, Ct 0.75 pF, 85 ohm load, Lg 4.3 nH)
     - 15.8 to 19.1
     - 1.93 to 2.03
     - 1.04
     - 1.09
     - 8.5 to 9.7
     - 44.4 to 48.0
     - 1.90
   * - Ct removed
     - 17.8 to 20.5
     - 2.04 to 2.14
     - 1.28
     - -2.9
     - 9.4 to 10.1 (3 corners)
     - 37.4 to 42.5 (3 corners)
     - 2.19
   * - L1 1.05 nH, 8 ohm stopper
     - 13.4 to 16.9
     - 2.08 to 2.21
     - 0.57
     - 1.13
     - 7.9 to 8.7 (3 corners)
     - 37.5 to 42.8 (3 corners)
     - 1.68
   * - L1 0.9 nH, 8 ohm stopper, Ct removed
     - 15.2 to 18.1
     - 2.26 to 2.39
     - 0.49
     - 1.27
     - 7.5 to 9.1
     - 28.1 to 35.0
     - 1.90
   * - L1 1.05 nH, 8 ohm stopper, Ct removed
     - 15.6 to 18.4
     - 2.20 to 2.32
     - 0.66
     - 1.27
     - 7.8 to 9.5
     - 29.8 to 36.9
     - 1.99
   * - L1 1.05 nH, 8 ohm stopper, Ct 0.4 pF, 140 ohm load
     - 15.1 to 18.4
     - 2.15 to 2.28
     - 0.65
     - 1.18
     - 8.1 to 9.6
     - 38.0 to 46.1
     - 1.91
   * - L1 1.05 nH, 5 ohm stopper, Ct 0.4 pF, 110 ohm load
     - 16.2 to 19.3
     - 2.18 to 2.30
     - 0.74
     - 1.17
     - 8.3 to 9.6
     - 38.9 to 47.5
     - 1.92
   * - L1 1.0 nH, 6.5 ohm stopper, Ct 0.25 pF, 110 ohm load
     - 15.9 to 18.9
     - 2.21 to 2.33
     - 0.68
     - 1.20
     - 8.2 to 9.6
     - 35.8 to 44.5
     - 1.94
   * - L1 0.9 nH, 6.5 ohm stopper, Ct 0.25 pF, 110 ohm load
     - 15.5 to 18.7
     - 2.25 to 2.37
     - 0.57
     - 1.14
     - 8.0 to 9.4
     - 34.5 to 43.4
     - 1.90
   * - Drawn: L1 1.05 nH, 5 ohm stopper in the layout, Ct 0.4 pF, 110 ohm load
     - 15.9 to 19.9
     - 2.18 to 2.30
     - 0.74
     - 1.16
     - 8.2 to 9.8
     - 39.2 to 47.4
     - 1.946
   * - The same with L2 = L3 2.4 nH and Ct 0.6 pF
     - 15.9 to 20.0
     - 2.19 to 2.32
     - 0.78
     - 1.14
     - 8.3 to 9.9
     - 38.4 to 46.4
     - 1.98
   * - As built: the drawn stopper, Ct 0.6 pF, L2 = L3 2.8 nH (CI run on commit 648ad0c)
     - 15.0 to 19.2
     - 2.13 to 2.26
     - 0.69
     - 1.13
     - 8.1 to 9.5
     - 41.1 to 47.5
     - 1.87

The first row kept Lg at 4.3 nH and every later one has it at 3.2 nH. The first nine rows ran on
the layout of commit 25ac020 with the stopper as an ideal resistor and the load resistor and Ct
changed in the netlist. Rows marked with 3 corners ran p1db at tt, ss_hot and ff_hot only. The
tenth and eleventh rows ran on the drawn stopper (commit 1b8d2f4), the eleventh with L2, L3 and
Ct changed in the netlist.

The trials were chosen from sparam-only screens of about 90 combinations of L1 (0.9 to 1.8 nH),
L2 = L3 (2.0 to 3.1 nH), Ct (0 to 0.75 pF), the stopper (none, 5, 6.5, 8 and 10 ohm), the
gain stage's load (85 to 150 ohm) and Co (0.6 to 1.3 times 3.2 pF), on the same copies.
Without a stopper, every combination that moved the peak up had K below 1 near 2 GHz. Co moved
the peak by 0.05 GHz at most. With Ct at 0.6 pF and L1 at 0.9 to 0.97 nH, K fell to 0.57 to
1.03 for loads of 110 to 150 ohm, and with Ct at 0.25 pF and 5 ohm to 0.59 to 1.07. On the
drawn 0.4 pF cell, p1db at ff_cold alone then compared the ways to win back M2's margin there:
a 6 ohm stopper or a 100 ohm load left it at 1.94 V, L1 at 1.15 nH raised it to 1.98 V, and Ct
at 0.5 and 0.6 pF brought it to 1.91 and 1.87 V (with 40.5% of efficiency at ff_hot for 0.6 pF).

Removing Ct alone raised the peak by only 0.1 GHz, because gout's tank stays low, and K fell
below zero: with gout's tank and the output tanks both inductive below their resonances, Cgd
closes a tuned-input, tuned-output loop near 2 GHz. A stopper at the output stage's input damps
that loop where the signal power is small, and the earlier check of damping across the output
tanks (about 74 ohm each) had taken efficiency to 18%. A smaller L1 has a smaller parallel
resistance at Q 8, so with the 85 ohm load M3 ran out of current before the output stage
compressed (its least drain current fell to 0.14 mA and p1db's last step compressed only 2.3
dB). A 110 ohm load restores gout's swing. With Ct removed the efficiency fell under 35%
whatever the stopper, and at Ct 0.25 pF the efficiency at ff_hot and the device voltage at
ff_cold came within 1% and 0.01 V of their rows. The drawn 0.4 pF version left M2 at 1.946 V at
ff_cold, since the drawn stopper is 4.3 ohm at low resistance, so Ct went to 0.6 pF. Smaller L2
and L3 (2.4 nH) moved the peak up by 0.05 GHz but took M2 to 1.98 V at ff_cold. Ct at 0.6 pF
costs about 0.03 GHz of the peak and K's stretch margin at ff_cold, and the stretch rows on the
peak and flatness stay unmet. The metal2 added over the feed bar and the gate feeds of the
drawn cell (for their RF current) lowered the peak by a further 0.01 GHz. Since the retune M2's
share of the load current at ff_cold is 0.89 in the whole circuit, under the plan's 0.9, while
the output stage alone still gives 0.94 (akiden_output's row).

The band can only be centred with the efficiency kept by changing the output stage itself. Its
720 um devices and their wiring already hold about the 1.5 pF on each drain with which 2.8 nH
resonates at 2.44 GHz, and their Miller input loads gout. Narrower devices at a higher overdrive
would lower both. Neutralising Cgd would lower the Miller load, but the two drains swing in
phase, so each device needs a node in antiphase to its drain (a centre-tapped tank or a small
transformer) to neutralise from. Either is a change to the output stage and its layout, not a
retune.

Model's input-admittance fit after the retune
---------------------------------------------

After the retune the drains reach 1.95 V earlier in the output stage's block run, and within
that range the stage compressed by only 1.1 dB (tt, schematic cells) with the old steps of 1.4
times, where the input-admittance fit asked for 1.9 dB. The output steps are now 14 steps of
1.25 times from 45 mV, which put the last kept step closer to the limit and still reach beyond
the model's own last step at gout, and the fit asks for 0.9 dB (a tenth of the gain lost). The
drive source of the block run is now the 110 ohm load, not 85 ohm.

Gain step: the dumped current on the gain stage's vdd
-----------------------------------------------------

With M4c's drain on the gain stage's own vdd, the step was 3.8 dB at tt with the dump half at
0.501 of M3's current (sparam, tt, schematic cells). The dumped current flows into vddc, the
supply end of L1, and so does the tank's current in high gain. vddc moves by the total current
times its impedance to the board in both modes, and gout's resonance (L1 against the output
stage's input) lifts that move by about three. That common term does not scale with the mode,
so the ratio of gout's swings falls short of two. Returning the dumped current to the board
directly, through an ideal source, gave 6.13 dB.

Tuning the vdd decoupling against the vss bond wires for a low impedance at 2.44 GHz was
tried first: with the damped 15 pF branch removed, 5 to 8 pF direct gave 4.1 to 4.8 dB and K
between -0.60 and -0.40 near 1.3 GHz, where the undamped supply resonance moved. With the
damping kept (15 pF through 10 or 30 ohm) the step was 3.9 to 4.2 dB. Dumping into vdd_pa gave
8.7 dB, because vdd_pa moves L3's supply end in antiphase. M4c's drain is now its own net,
dump, with its own bond wire to the board's vdd, and the step is 6.12 to 6.32 dB at the five
corners (sparam, schematic cells).

Low-gain P1dB above the estimate
--------------------------------

The plan put the low-gain OP1dB at 2.5 to 4 dBm, where M3's bias current runs out. The first
low-gain p1db run, with the high-gain steps, compressed by only 0.25 dB at its last step (7.9
dBm out, tt). Driven hard, M3 goes class AB and its mean current rises, so the output stage
still sets the knee. p1db_lo drives 6 dB harder (-29 to +4 dBm available), and gives 9.13 dBm
at tt with M3's least current 3 uA at P1dB and 3.7 dB of compression at the last step
(schematic cells).

K in low gain at the 10 GHz edge
--------------------------------

In low gain K is least at 10 GHz and reads 1.06 at ss_cold and 1.03 at ss_hot, under the
stretch row k_margin_lo's 1.15 (sparam, CI run on commit 79b611b). The dump pad's bond wire
with M4c's drain capacitance is new at that edge. Three changes at the dump pad were tried on
copies of the decks (sparam at ss_cold and ss_hot):

.. list-table::
   :header-rows: 1

   * - Trial
     - K, low gain
     - K, high gain
     - Step (dB)
   * - 10 ohm in series with M4c's drain
     - 1.08, 1.06
     - 1.19, 1.21
     - 5.97, 6.00
   * - 30 ohm in series with M4c's drain
     - 1.11, 1.10
     - 1.25, 1.27
     - 5.70, 5.77
   * - 1 pF from dump to vss, alone or through 10 ohm
     - 1.14 to 1.18
     - 1.19 to 1.30
     - 7.4 to 7.6

A capacitor to vss brings back the coupling that the dump pad removed, and the step leaves
its 5 to 7 dB. A series resistor moves K slowly and takes the step off 6 dB, so 1.15 would need
more than 30 ohm and a step near 5.5 dB. The cell is kept as drawn, K stays above 1 at every
corner in both modes, and signoff/pending carries the stretch row with the passband's.
