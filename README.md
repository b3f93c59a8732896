# Akiden

Akiden is a 2.4 GHz ISM driver amplifier for the transmit chain of a sensor-node chip on SKY130.
A cascode gain stage drives a current-reuse output stage into 50 ohm, and a start-up calibration
centres the output stack's midpoint at half the supply, so both stacked devices keep equal
headroom from 1.71 to 1.89 V and from -40 to 85 C. Every block is hand-written SPICE on the
kit's devices, and the output stage, mirror, DAC and comparator are drawn by short Magic scripts
from the kit's device generators. The calibration controller is synthesisable SystemVerilog.

```
              Lg (board), wire    L1                  L2, L3, Cmid      wire
  rf_in ────────────► akiden_gain ─────gout─────► akiden_output ───────────► rf_out (50 ohm)
                          │ src ── Ls bond wire       ▲ vb1   ▲ vg2     │ mid
                          ▲ vbgain (100 uA)           │       │         ▼
  iref ────────────► akiden_mirror ──vb1 (100 uA)─────┘   akiden_dac   akiden_comp ◄── clk
                                                            ▲            │ cmp
                                                            │ b0..b4, half
                                                       akiden_sar ◄─────┘ ◄── clk, rst_n ──► done
```

In the output stage, M1 and M2 are equal nfet_01v8 devices stacked on one DC current. The
mirror copies the reference current within its own common-centroid arrays and sends each copy,
as a current, to a diode finger at the centre of the array it biases: one inside M1's array
and one inside M3's. The mirror thus fixes the current through M1, so M2 works as a source follower for DC and the midpoint
follows M2's gate one for one. The DAC pulls that gate down from vdd through a resistor, and
after reset the successive-approximation controller searches the code MSB first, keeping a bit
while the comparator sees mid above vdd/2. Once the code is held, done rises and switches on a
half-unit sink, which puts the midpoint within half a step of vdd/2. At RF, Cmid holds mid at
ground, so each device is a common-source stage with its own tuned load, and each delivers half
the load current on the same bias. A 5 ohm stopper ahead of the two gate coupling capacitors damps
the loop that each device's Cgd closes between gout's tank and its own, where the signal power
is small.

## Results

The figures below come from `make signoff` in the CI run on commit 648ad0c, which starts
`signoff run` on every configuration in signoff/ side by side. In the whole-circuit runs
(signoff/akiden.toml) the output stage, mirror, DAC and comparator are their extracted
layouts (capacitance only) and the gain stage is its schematic with estimated wire loads,
so signoff labels those figures schematic. In the Netlist column below, "extracted" means
exactly that mix. The package bond wires, one on each RF pad among them, are in every bench.
Rows judged over mismatch give the worst of 8 fixed-seed samples.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 12 | extracted | 16.3 | 16.0 | 15.0 | 19.2 | 16.8 |
| Output P1dB at 2.44 GHz (dBm) | at least 0 | extracted | 9.0 | 8.8 | 8.1 | 9.5 | 8.8 |
| OIP3, -30 dBm tones at 2.42 and 2.46 GHz (dBm) | at least 9 | extracted | 17.0 | 16.4 | 16.4 | 16.0 | 16.5 |
| Rollett K, least from 0.1 to 10 GHz | above 1 | extracted | 1.19 | 1.15 | 1.16 | 1.13 | 1.23 |
| Rollett \|delta\|, greatest from 0.1 to 10 GHz | below 1 | extracted | 0.981 | 0.978 | 0.978 | 0.983 | 0.983 |
| Midpoint error after trim, 8 samples (mV) | at most 50 | extracted | 7.5 | 5.5 | 5.0 | 5.7 | 5.2 |
| Clock cycles from reset release to done, 8 samples | at most 16 | extracted | 13 | 13 | 13 | 13 | 13 |
| Midpoint error before trim, 8 samples (mV) | reported | extracted | 24 | 76 | 19 | 55 | 103 |
| Whole circuit, controller as kit cells, gain after calibration (dB) | at least 12 | extracted | 16.2 | 16.0 | 14.9 | 19.1 | 16.7 |
| OP1dB at the worst held point of supply and temperature (dBm) | at least 0 | extracted | 8.8 | 9.0 | 8.6 | 8.5 | 8.4 |
| Worst held midpoint error over supply and temperature (mV) | reported | extracted | 64 | 137 | 61 | 51 | 90 |
| Supply current, RF off (mA) | at most 14 | extracted | 11.2 | | | | |
| Output-stage drain efficiency at P1dB (%) | at least 15 (stretch) | extracted | 46.1 | | | | |
| S11, greatest from 2.40 to 2.48 GHz (dB) | at most -10 (stretch) | extracted | -16.7 | | | | |
| Model P1dB against the transistors (dB) | at most 1 | model against extracted | 0.44 | 0.44 | 0.42 | 0.38 | 0.38 |
| Controller testbench failures, unknowns after reset | 0, 0 | RTL | 0, 0 | | | | |
| Controller in the stock flow: violations, worst setup and hold slack (ns) | 0, above 0, above 0 | routed sky130hd | 0, 9.48, 0.159 | | | | |

Rows of the project's own sit beside the specification's in the same run. The model's rows
judge its midpoint line, fitted from DC points of the extracted output stage, mirror and DAC.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Output-stage drain efficiency at P1dB, every corner (drain_eff_corners, %) | at least 35 | extracted | 46.1 | 47.5 | 43.4 | 45.3 | 41.1 |
| Largest peak Vds or Vgd of M1 to M4 at P1dB (device_stress, V) | at most 1.95 | extracted | 1.74 | 1.67 | 1.60 | 1.87 | 1.76 |
| S11 from 2.40 to 2.48 GHz with the RF pad wires (s11_match, dB) | at most -15 at tt | extracted | -16.7 | | | | |
| Frequency of peak S21 (s21_peak, GHz) | 2.36 to 2.52 (stretch) | extracted | 2.20 | 2.13 | 2.16 | 2.16 | 2.26 |
| Variation of S21 across 2.40 to 2.48 GHz (s21_flatness, dB) | at most 0.5 (stretch) | extracted | 0.61 | 0.69 | 0.64 | 0.66 | 0.48 |
| Rollett K with margin (k_margin) | at least 1.15 (stretch) | extracted | 1.19 | 1.15 | 1.16 | 1.13 | 1.23 |
| M1's current over its diode finger's, trimmed operating point (m1_ratio) | 53 to 67 | extracted | 58.4 | 53.5 | 55.2 | 64.0 | 66.6 |
| Supply current, RF off, every corner (idd_corners, mA) | at most 14 | extracted | 11.2 | 9.79 | 10.4 | 12.5 | 13.3 |
| Compression at the p1db bench's last step (p1db_reach, dB) | at least 2 | extracted | 3.6 | 3.7 | 3.2 | 5.5 | 3.9 |
| Held quantisation of the model's midpoint line (model_quantisation, mV) | at most 10.5 | model's line, from extracted DC points | | | | 4.95 | 5.14 |
| Model's trimmed code (model_code_top, model_code_bottom) | at most 27 at ff_hot, at least 4 at ss_cold | model's line, from extracted DC points | | 6 | | | 26 |

The passband's stretch rows are missed: S21 peaks at 2.13 to 2.26 GHz and falls by up to 0.69
dB across the band, and K reads 1.13 at ff_cold against the stretch row's 1.15. Moving the band
further up cost drain efficiency or M2's Vds at ff_cold in every retune tried (design notes,
Passband below the band, and the retunes tried), and signoff/pending carries the item.

![S-parameters at tt and S21 at every corner](doc/sparam.png)

![Compression and the largest device voltage at every corner](doc/p1db_corners.png)

The curves come from the same CI run (sparam and p1db, extracted, drawn by `make plots`). M2's
drain-source voltage is the first to reach the 1.95 V to which the kit's 1.8 V models hold:

| Device stress (p1db) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Largest peak Vds or Vgd at P1dB (V) | 1.74 | 1.67 | 1.60 | 1.87 | 1.76 |
| Largest at the last step, -2 dBm available (V) | 1.93 | 1.83 | 1.76 | 2.16 | 2.02 |
| Input at which a device reaches 1.95 V (dBm available) | above -2 | above -2 | above -2 | -7.4 | -3.7 |
| The same, past the input P1dB (dB) | above 4.2 | above 4.2 | above 3.8 | 1.2 | 3.3 |

At the fast corners the drive should therefore stay within about 1 dB of compression. The
datasheet gives every device's voltages and the retunes that set this line-up.

Each drawn cell has its own configuration, judged on its extracted netlist at tt and two
extremes. DRC (KLayout and Magic) is clean and LVS matches for all four.

| Cell | Row | Limit | tt | Extremes | Area (um2) | Run |
|---|---|---|---|---|---|---|
| akiden_output | M2 to M1 RF current at 2.44 GHz | 0.9 to 1.1 | 0.980 | 0.991 (ss_hot), 0.936 (ff_cold) | 75,495 | signoff/akiden_output.toml |
| akiden_mirror | copy into M1's diode, behind its 3.3 kohm, over iref, mean plus and minus 3 sigma over 30 samples | 0.9 to 1.1 | 0.959 to 1.000 | 0.931 to 0.979 (ss_cold), 0.977 to 1.015 (ff_hot) | 3,491 | signoff/akiden_mirror.toml |
| akiden_mirror | copy into M3's diode, behind its 3.3 kohm, over iref, as above | 0.9 to 1.1 | 0.955 to 1.002 | 0.928 to 0.981 (ss_cold), 0.974 to 1.017 (ff_hot) | | |
| akiden_dac | worst step error over 20 samples (LSB) | at most 0.5 | 0.24 | 0.29 (ss_cold), 0.20 (ff_hot) | 5,050 | signoff/akiden_dac.toml |
| akiden_dac | unit current, sigma/mean over 30 samples | at most 0.045 | 0.015 | 0.018 (ss_cold), 0.012 (ff_hot) | | |
| akiden_comp | offset, mean plus and minus 3 sigma over 40 samples (mV) | within 6 | -3.1 to 3.8 | -2.7 to 3.4 (ss_cold), -3.4 to 4.0 (ff_hot) | 3,031 | signoff/akiden_comp.toml |

Four faults are planted by the sign-off run, each a patch in tests/faults/ applied to a copy
of the project, and each must turn its row from met to failed. In the CI run every one was
caught:

| Fault | Slip | Row it fails | Result |
|---|---|---|---|
| m2_no_dnw | M2's tub drawn without its deep n-well | LVS of akiden_output | LVS mismatch |
| rdac_tenth_length | Rdac at a tenth of its length, schematic and layout | model_code_top | code 31 against at most 27 (ff_hot) |
| gain_mirror_x10 | M3 drawn with ten times its fingers against its own diode finger | idd | 47.0 mA against 14 |
| sar_polarity | the controller keeps the trial bit when cmp is low | sar_bench | 33 failures |

The trim yield, the crossings, the model's long records and the clock spur are longer runs,
recorded in the datasheet from their make targets. The items still open, each with its reason,
are listed in signoff/pending, which CI prints.

The last CI run on a clean clone (8 cores, empty HOME) took 1184 s of wall time on commit
648ad0c, and every configuration gave SIGNOFF PASS. The checks' times come from each
configuration's report.json, and the benches' from the file times of their run folders:

| Check | Jobs | Time (s) |
|---|---|---|
| signoff/akiden.toml, spec | 8 | 1110 |
| signoff/akiden.toml, faults | 1, after the spec | 20 |
| signoff/akiden_comp.toml, spec | 1, beside akiden's | 562 |
| signoff/akiden_dac.toml, spec | 1, beside akiden's | 121 |
| signoff/akiden_output.toml, DRC, LVS, extraction, spec and faults | 1, beside akiden's | 59, 6, 6, 60 and 8 |
| signoff/akiden_mirror.toml, spec | 1, beside akiden's | 52 |

| Bench in akiden's spec | Runs | Each (s) | CPU (min) |
|---|---|---|---|
| calib | 40 (8 samples a corner) | 64 to 101 | 55 |
| model | 5 | 224 to 268 | 20 |
| ip3 | 5 | 226 to 249 | 20 |
| whole | 5 | 160 to 257 | 17 |
| p1db | 5 | 144 to 156 | 12 |
| drift | 5 | 117 to 128 | 10 |
| flow | 1 | 74 | 1.2 |
| idd, sparam, model_mid, sar | 14 | 15 at most | 1.5 |
| total | | | 138 |

akiden's spec sets the wall time. The RF line-up added no run, only figures printed by sparam
and p1db, but the model's output-stage run went from 10 to 14 steps (design notes), and its
runs took 224 to 268 s a corner against 194 to 231 s before. calib's samples ran 64 to 101 s
each with eight jobs sharing the cores, against about 60 s alone.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V for the gain stage, bias, DAC, comparator and logic, 1 bond wire |
| vdd_pa | supply | 1.71 to 1.89 V for the output stage alone, 2 bond wires |
| vss | supply | ground and substrate, 2 bond wires |
| vss_pa | supply | the output stage's ground, 3 bond wires |
| src | ground | M3's source, the degeneration bond wire (1 nH) to board ground |
| rf_in | input | 50 ohm source, through the board inductor Lg and 1 bond wire |
| rf_out | output | 50 ohm load, AC coupled on chip, 1 bond wire |
| iref | input | 100 uA reference current into the mirror |
| clk | input | 10 MHz calibration clock |
| rst_n | input | active-low reset, the calibration starts at its release |
| done | output | high once the trim code is held |

## Key parameters

| Parameter | Value |
|---|---|
| Output stack | M1, M2 nfet_01v8 720/0.15 um (60 fingers), each in its own deep n-well tub, 5.8 mA at tt (5.2 to 6.8 mA over the corners), M1 as two 30-finger halves about its diode finger |
| Gain stage | M3, M4 nfet_01v8 480/0.15 um, 4.8 mA at tt (4.0 to 5.9 mA), M3 in its own tub with its body on src, 110 ohm poly resistor (20 um wide) across L1 |
| Bias | 100 uA copies of iref, each through 3.3 kohm into a diode finger at the centre of the array it biases: 13.7 um in M1's (M1 runs 53.5 to 66.6 times its current over the corners) and 11.7 um in M3's (41.5 to 58.3 times); the mirror's nfet and pfet rows are common-centroid with dummies |
| Inductors (lumped, outside the core) | L1 1.05 nH, L2 and L3 2.8 nH, Q 8; Lg 3.2 nH, Q 30, with the input bond wire as part of the match |
| Output stage's input | 5 ohm poly stopper ahead of both coupling capacitors (2 pF to M1, 2.45 pF to M2) |
| Tuning capacitors | Ct 0.6 pF MIM on each drain (d1 to mid, d2 to vdd) |
| Package | bond wires of 1 nH and 0.1 ohm each, n wires of one pad as 1 nH (1 + 0.3 (n - 1)) / n, one on each RF pad |
| Decoupling | output stage 10 pF plus 30 pF through 1.4 ohm, gain stage 5 pF plus 15 pF through 3 ohm (MIM) |
| Cmid | 31 pF MIM |
| DAC | 5 bits, half unit on done, Rdac 5.97 kohm; unit current (vdd - Vgs)/Rref, from Rref (67 kohm, twelve segments of Rdac's width, six on each side of Rdac) into ten unit diodes at the centre of the sink grid, 1.6 uA and about 9 mV a step at tt |
| Comparator | StrongARM with a 32 um2 input pair, decides on the falling clock edge 150 ns after each code change |
| Calibration time | 13 clock cycles from rst_n release to done |

## Held code and recalibration

The trimmed code is held until the next reset, while the midpoint keeps moving with the supply
and the temperature. The drift bench trims at each corner, then holds the code over 1.71, 1.8
and 1.89 V and -40, 27 and 85 C (the drift bench of the CI run on commit 648ad0c, also
`make drift`):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Midpoint error per volt of supply, at 27 C (mV/V) | 304 | 405 | 341 | 276 | 236 |
| Midpoint error per kelvin, at 1.8 V (mV/K) | 0.48 | 0.50 | 0.47 | 0.38 | 0.37 |
| Worst held midpoint error (mV) | 64 | 137 | 61 | 51 | 90 |
| OP1dB at that point (dBm) | 8.8 | 9.0 | 8.6 | 8.5 | 8.4 |

A calibration takes 13 clock cycles (1.3 us at 10 MHz), so the rule is to calibrate at every
transmit enable: pulse rst_n low for at least one clock period, and start RF once done is high.
Held without recalibration, the output stage still keeps OP1dB above 8 dBm.

## Running it

The project needs `signoff`, the sign-off tool installed on the project's machines, which
runs the benches at every corner and judges each figure against the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list.

It also needs ngspice 45 with Icarus Verilog support for d_cosim, Icarus Verilog, Yosys with
read_slang, OpenROAD with the stock OpenROAD flow scripts (FLOW_HOME, by default /opt/orfs/flow),
OpenVAF, Magic, Netgen and KLayout, the sky130A kit under PDK_ROOT, and Python 3.11 with the packages in
requirements.txt. On a fresh
machine of the project's kind, one command installs the Python packages and runs the whole
sign-off, and one installs them and runs the tests:

    make signoff
    make test

`make signoff` builds the drawn cells from their Magic scripts (`make layout`), then runs
`signoff run` on signoff/akiden.toml and on each cell's configuration at once, and prints every
log and the verdicts. CI runs `bash .ci/run`, which also installs any missing tool from Debian's
packages, runs `make test` and `make signoff`, prints signoff/pending and its own wall time.

The longer sweeps are make targets whose results are recorded in the datasheet:

    make trim-yield      # calib with 40 mismatch samples at ss_cold, ff_cold and ff_hot
    make drift           # trim at each corner, then the code held over supply and temperature
    make model-records   # model bench at every corner, then AM-AM, AM-PM, two tones and mid against code
    make model-plots     # the datasheet's model plots from those runs
    make spur            # whole circuit at tt with the clock running after done, spur at 10 MHz
    make touchstone      # sparam at the five corners, one S2P file a corner in build/touchstone
    make flow            # the controller through the stock flow into build/flow

`make touchstone` writes build/touchstone/akiden_CORNER.s2p for each of the five corners, from
the sparam bench after its trim: port 1 is rf_in and port 2 rf_out, 50 ohm, 0.1 to 10 GHz, with
the package bond wires and the board's Lg inside. The files are generated, so they are not in
the repository, and the target takes about a minute.

While designing, one bench runs at one corner with `make bench BENCH=p1db CORNER=ss_hot`
(that is, `signoff sim signoff/akiden.toml p1db --corner ss_hot`).

| Folder | Contents |
|---|---|
| spice/ | one cell a file, akiden_core, akiden_top, the lumped inductors and bond wires |
| layout/ | one Magic script for each drawn cell |
| rtl/ | the calibration controller |
| benches/ | ngspice decks and their includes |
| logic/ | controller testbenches, the d_cosim wrapper, the stock-flow script and its configuration, and their make rules |
| measure/ | Python reduction of the benches' waveforms, run as post scripts |
| model/ | the Verilog-A model, its bench, fits, records and plots |
| signoff/ | the whole-circuit configuration, one for each drawn cell, the copy of the locked limits, the pending list |
| tests/ | tests of measure/ and model/, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, block notes, plots and layout pictures |

## Benches

| Bench | What it does |
|---|---|
| sparam | trims on the operating point, prints the stage currents and each array's current over its diode finger's there, then S-parameters from 0.1 to 10 GHz (ngspice sp analysis), with the frequency of peak S21, S21's variation across 2.40 to 2.48 GHz and where K and abs(delta) are worst |
| p1db | trims, then 34 steps of 5 ns from -35 to -2 dBm available at 2.44 GHz, at least 3 dB past the input P1dB; also prints the compression at the last step, the gain load's rms current per um of width, the peak Vds and Vgd of M1 to M4 at P1dB and at the last step, and the input at which the first of them reaches 1.95 V |
| ip3 | trims, then tones at 2.42 and 2.46 GHz at -30 and -36 dBm each, 70 ns at a 2 ps step and reltol 1e-6 |
| idd | trims, then 300 ns with the clock running and RF off, mean supply current over the last 200 ns |
| calib | controller in d_cosim and the comparator in the loop, reset released at 225 ns, 1.7 us |
| whole | supply ramp from 0 with rst_n low, calibration with the controller as kit cells, then a -30 dBm tone at 2.44 GHz from 1.66 us |
| drift | trims, holds the code over 1.71 to 1.89 V and -40 to 85 C, then the p1db steps at the worst point |
| comp | comparator offset, decision time and current, judged in akiden_comp's configuration |
| noise | trims, then .noise at 2.44 GHz with noiseless terminations; the noise figure is an estimate, judged by no row |
| output_ratio | akiden_output alone with L2 and L3 as the Q 8 inductor models and 100 uA into vb1, ratio of the two devices' RF currents |
| mirror_copy | akiden_mirror alone, each copy's current over iref, into a stand-in diode finger of M1's or M3's size behind its 3.3 kohm res_high_po |
| dac_step | akiden_dac alone, vg2 at every code and the worst step error |
| dac_unit | akiden_dac alone with bit 0 on and vg2 held at vdd, the current of one unit sink |
| bias_cut | akiden_top with one bias copy opened at a time, stage currents, mid, trim code and S21; judged by no row |
| sar | controller testbench and reset test in Icarus |
| model | fits the Verilog-A model's terms from block runs of akiden_output and akiden_gain at the corner (the output stage's only over the drive that keeps M1 and M2 within 1.95 V), runs the model's stepped P1dB at the code the transistors' chain trimmed to and compares the two |
| model_mid | the model's midpoint line alone, from a DC sweep of akiden_output with the mirror and DAC at every code, and the held quantisation and trimmed code that it gives |
| flow | the controller through the stock OpenROAD flow on sky130hd, then violations and the worst slack at the slow and fast Liberty corners with a 5% derate |

The RF benches trim with the controller's own rule, MSB first with the comparison made on the
operating point, and then switch the half-unit on. In calib and whole, every pin of the
controller passes through a kit sky130_fd_sc_hd__buf_2 at transistor level, so the DAC switches
see real CMOS edges. In whole the controller itself is the netlist of the stock flow's
synthesis (14 flip-flops and 21 other sky130_fd_sc_hd cells) at transistor level, so the run is
transistors from the supply ramp to the RF tone. calib keeps the controller in d_cosim, which
is about five times faster, for its mismatch samples. The clock, reset and RF source each come through a 50 ohm source
impedance, and the reference current is a 100 uA source with 500 kohm in parallel.

Note that ngspice hangs when the controller's Icarus image is missing, so the make targets
build it first (`make cosim`). The whole bench needs the synthesised controller as SPICE,
which `make sar-gates` writes from the stock flow's synthesis.
