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
                       ▲ │  │ src ── Ls bond wire     ▲ vb1   ▲ vg2     │ mid
  gain_lo ─────────────┘ │  └ dump ── own vdd wire    │       │         ▼
                         ▲ vbgain (100 uA)            │       │     akiden_comp ◄── clk
  iref ────────────► akiden_mirror ──vb1 (100 uA)─────┘   akiden_dac      │ cmp
                                                            ▲            │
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

The gain stage's cascode is split for a 6 dB gain step. M4a always feeds gout, and the other
half of M4 is steered by gain_lo between M4b, which feeds gout, and M4c, which dumps its current
into a vdd pad of its own (dump). The step is then the ratio of two equal devices, and M3's
current, the input match, the tank and the trim are the same in both modes. gain_lo reaches the
steering gates through a kit buffer and inverter and a res_high_po divider with a MIM filter,
which puts the on gate at vdd, as vcas, and the off gate at vdd/2, so that the off device's
drain, at vdd plus the swing, sees about 1.1 V from its gate at P1dB (1.09 V at most, p1db_lo in the CI run on commit 79b611b).

## Results

The figures below come from `make signoff` in the CI run on commit 79b611b, which starts
`signoff run` on every configuration in signoff/ side by side. In the whole-circuit runs
(signoff/akiden.toml) the output stage, mirror, DAC and comparator are their extracted
layouts (capacitance only) and the gain stage is its schematic with estimated wire loads,
so signoff labels those figures schematic. In the Netlist column below, "extracted" means
exactly that mix. The package bond wires, one on each RF pad among them, are in every bench.
Rows judged over mismatch give the worst of 8 fixed-seed samples. The RF benches (sparam, p1db,
p1db_lo, ip3, ip3_lo, switching and drift) hold clk low after their operating-point trim, so
their figures are taken with the clock stopped, as it is in use once done is high (Held code
and recalibration). The whole bench and `make spur` keep the clock running under their tone.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 12 | extracted | 16.3 | 16.0 | 15.0 | 19.3 | 16.9 |
| Output P1dB at 2.44 GHz (dBm) | at least 0 | extracted | 9.0 | 8.9 | 8.2 | 9.6 | 8.8 |
| OIP3, -30 dBm tones at 2.42 and 2.46 GHz (dBm) | at least 9 | extracted | 17.0 | 16.3 | 16.3 | 16.1 | 16.5 |
| Rollett K, least from 0.1 to 10 GHz | above 1 | extracted | 1.17 | 1.15 | 1.16 | 1.13 | 1.20 |
| Rollett \|delta\|, greatest from 0.1 to 10 GHz | below 1 | extracted | 0.981 | 0.978 | 0.978 | 0.983 | 0.983 |
| Midpoint error after trim, 8 samples (mV) | at most 50 | extracted | 2.1 | 3.8 | 1.4 | 4.4 | 4.0 |
| Clock cycles from reset release to done, 8 samples | at most 16 | extracted | 13 | 13 | 13 | 13 | 13 |
| Midpoint error before trim, 8 samples (mV) | reported | extracted | 23 | 76 | 19 | 55 | 102 |
| Whole circuit, controller as kit cells, gain after calibration (dB) | at least 12 | extracted | 16.2 | 16.0 | 14.9 | 19.2 | 16.8 |
| OP1dB at the worst held point of supply and temperature (dBm) | at least 0 | extracted | 8.8 | 9.0 | 8.7 | 8.6 | 8.5 |
| Worst held midpoint error over supply and temperature (mV) | reported | extracted | 64 | 137 | 61 | 51 | 90 |
| Supply current, RF off (mA) | at most 14 | extracted | 11.3 | | | | |
| Output-stage drain efficiency at P1dB (%) | at least 15 (stretch) | extracted | 46.3 | | | | |
| S11, greatest from 2.40 to 2.48 GHz (dB) | at most -10 (stretch) | extracted | -17.1 | | | | |
| Model P1dB against the transistors (dB) | at most 1 | model against extracted | 0.45 | 0.46 | 0.43 | 0.37 | 0.36 |
| Controller testbench failures, unknowns after reset | 0, 0 | RTL | 0, 0 | | | | |
| Controller in the stock flow: violations, worst setup and hold slack (ns) | 0, above 0, above 0 | routed sky130hd | 0, 9.48, 0.159 | | | | |

The specification's rows judge the high gain, the amplifier they were written for. The low
gain has rows of its own, below.

Rows of the project's own sit beside the specification's in the same run. The model's rows
judge its midpoint line, fitted from DC points of the extracted output stage, mirror and DAC.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Output-stage drain efficiency at P1dB, every corner (drain_eff_corners, %) | at least 35 | extracted | 46.3 | 47.8 | 43.7 | 45.6 | 41.3 |
| Largest peak Vds or Vgd of M1 to M4 at P1dB (device_stress, V) | at most 1.95 | extracted | 1.75 | 1.67 | 1.60 | 1.87 | 1.76 |
| S11 from 2.40 to 2.48 GHz with the RF pad wires (s11_match, dB) | at most -15 at tt | extracted | -17.1 | | | | |
| Frequency of peak S21 (s21_peak, GHz) | 2.36 to 2.52 (stretch) | extracted | 2.20 | 2.13 | 2.16 | 2.16 | 2.26 |
| Variation of S21 across 2.40 to 2.48 GHz (s21_flatness, dB) | at most 0.5 (stretch) | extracted | 0.62 | 0.69 | 0.65 | 0.67 | 0.49 |
| Rollett K with margin (k_margin) | at least 1.15 (stretch) | extracted | 1.17 | 1.15 | 1.16 | 1.13 | 1.20 |
| M1's current over its diode finger's, trimmed operating point (m1_ratio) | 53 to 67 | extracted | 58.4 | 53.5 | 55.2 | 64.0 | 66.6 |
| Supply current, RF off, every corner (idd_corners, mA) | at most 14 | extracted | 11.3 | 9.91 | 10.5 | 12.7 | 13.5 |
| Compression at the p1db bench's last step (p1db_reach, dB) | at least 2 | extracted | 3.6 | 3.7 | 3.2 | 5.5 | 4.0 |
| Held quantisation of the model's midpoint line (model_quantisation, mV) | at most 10.5 | model's line, from extracted DC points | | | | 4.95 | 5.14 |
| Model's trimmed code (model_code_top, model_code_bottom) | at most 27 at ff_hot, at least 4 at ss_cold | model's line, from extracted DC points | | 6 | | | 26 |

The passband's stretch rows are missed: S21 peaks at 2.13 to 2.26 GHz and falls by up to 0.69
dB across the band, and K reads 1.13 at ff_cold against the stretch row's 1.15. Moving the band
further up cost drain efficiency or M2's Vds at ff_cold in every retune tried (design notes,
Passband below the band, and the retunes tried), and signoff/pending carries the item.

### Gain step

gain_lo high lowers the gain by the ratio of M4's two halves. The table gives both modes at
every corner from the same CI run, each cell as high gain / low gain where both apply. The rows
named in brackets are the project's own and judge the low gain.

| Figure (row) | Limit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 12, high gain | extracted | 16.3 / 10.1 | 16.0 / 9.9 | 15.0 / 8.9 | 19.3 / 12.9 | 16.9 / 10.6 |
| Step, S21 high less S21 low (gain_step, dB) | 5 to 7 | extracted | 6.17 | 6.12 | 6.12 | 6.32 | 6.29 |
| Dump half's share of M3's current (dump_share_hi, dump_share_lo) | at most 0.02, 0.4 to 0.6 | extracted | 0.000 / 0.501 | 0.000 / 0.501 | 0.000 / 0.501 | 0.000 / 0.502 | 0.000 / 0.502 |
| Output P1dB (op1db_lo, dBm) | at least 0 | extracted | 9.0 / 9.1 | 8.9 / 9.0 | 8.2 / 8.3 | 9.6 / 8.8 | 8.8 / 8.3 |
| OIP3, -30 dBm tones (oip3_lo, dBm) | at least 9 | extracted | 17.0 / 13.8 | 16.3 / 12.7 | 16.3 / 12.8 | 16.1 / 13.8 | 16.5 / 14.2 |
| Rollett K, least from 0.1 to 10 GHz (k_min_lo) | above 1 | extracted | 1.17 / 1.14 | 1.15 / 1.06 | 1.16 / 1.03 | 1.13 / 1.28 | 1.20 / 1.31 |
| Rollett \|delta\|, greatest (delta_max_lo) | below 1 | extracted | 0.981 / 0.981 | 0.978 / 0.978 | 0.978 / 0.978 | 0.983 / 0.983 | 0.983 / 0.983 |
| S11 in band (s11_lo, dB) | at most -10 (stretch) | extracted | -17.1 / -20.2 | -15.0 / -16.5 | -13.2 / -14.4 | -22.2 / -16.6 | -21.5 / -24.9 |
| Peak of S21 (s21_peak_lo, GHz) | 2.36 to 2.52 (stretch) | extracted | 2.20 / 2.21 | 2.13 / 2.14 | 2.16 / 2.18 | 2.16 / 2.18 | 2.26 / 2.28 |
| S21 across 2.40 to 2.48 GHz (s21_flatness_lo, dB) | at most 0.5 (stretch) | extracted | 0.62 / 0.57 | 0.69 / 0.66 | 0.65 / 0.61 | 0.67 / 0.60 | 0.49 / 0.41 |
| K with margin (k_margin_lo) | at least 1.15 (stretch) | extracted | 1.17 / 1.14 | 1.15 / 1.06 | 1.16 / 1.03 | 1.13 / 1.28 | 1.20 / 1.31 |
| Largest peak Vds or Vgd at P1dB (device_stress_lo, V) | at most 1.95 | extracted | 1.75 / 1.74 | 1.67 / 1.68 | 1.60 / 1.60 | 1.87 / 1.77 | 1.76 / 1.69 |
| Compression at the last p1db step (p1db_reach_lo, dB) | at least 2 | extracted | 3.6 / 3.7 | 3.7 / 3.9 | 3.2 / 3.4 | 5.5 / 5.5 | 4.0 / 4.0 |
| Drain efficiency at P1dB (%) | reported | extracted | 46.3 / 46.4 | 47.8 / 48.8 | 43.7 / 44.3 | 45.6 / 39.5 | 41.3 / 36.9 |
| M3's least drain current at P1dB (mA) | reported | extracted | 0.33 / 0.003 | 0.19 / 0.001 | 0.35 / 0.008 | 0.91 / 0.056 | 0.81 / 0.017 |
| Model P1dB against the transistors (model_p1db_lo, dB) | at most 1 | model against extracted | 0.45 / 0.53 | 0.46 / 0.59 | 0.43 / 0.55 | 0.37 / 0.03 | 0.36 / 0.01 |
| Envelope within 0.2 dB after gain_lo rises (settle_to_lo, ns) | at most 100 | extracted | 44.8 | 56.3 | 55.9 | 36.5 | 34.8 |
| Envelope within 0.2 dB after gain_lo falls (settle_to_hi, ns) | at most 100 | extracted | 18.2 | 22.9 | 22.5 | 14.5 | 14.6 |
| Midpoint excursion on either edge (mid_excursion, mV) | at most 10 | extracted | 1.25 | 1.18 | 1.29 | 1.41 | 1.40 |

oip3_lo is judged at ss_cold and ss_hot alone, to keep CI within its time. Its low-gain figures
at tt, ff_cold and ff_hot come from one run of ip3_lo at all five corners (`signoff sim
signoff/akiden.toml ip3_lo`) on the circuits of commit 79b611b, whose ss_cold and ss_hot figures
equal the CI run's. The low-gain OP1dB stays within 1.3 dB of the high gain's. Driven 6 dB
harder, M3 goes class AB, its least current falls to a few uA and its mean current rises, so
the output stage still compresses first (design notes). The low-gain passband is where the
high gain's is, and its stretch rows are missed with them. K in low gain is least at 10 GHz
and reads 1.03 at ss_hot, under the stretch row's 1.15, and signoff/pending carries it.

![S-parameters in both modes at tt and S21 at every corner](doc/sparam.png)

![Compression in both modes and the largest device voltage at every corner](doc/p1db_corners.png)

![rf_out's envelope and the midpoint through both gain_lo edges at every corner](doc/switching.png)

The curves come from the same CI run (sparam, p1db, p1db_lo and switching, extracted, drawn by
`make plots`). In high gain M2's drain-source voltage is the first to reach the 1.95 V to which
the kit's 1.8 V models hold, and in low gain M3's:

| Device stress, high / low gain | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Largest peak Vds or Vgd at P1dB (V) | 1.75 / 1.74 | 1.67 / 1.68 | 1.60 / 1.60 | 1.87 / 1.77 | 1.76 / 1.69 |
| Largest at the last step, -2 / +4 dBm available (V) | 1.94 / 2.10 | 1.84 / 2.07 | 1.76 / 1.93 | 2.16 / 2.44 | 2.03 / 2.17 |
| Input at which a device reaches 1.95 V (dBm available) | above -2 / 3.4 | above -2 / 3.5 | above -2 / above 4 | -7.6 / -0.4 | -3.8 / 2.9 |
| The same, past the input P1dB (dB) | above 4.2 / 3.4 | above 4.2 / 3.4 | above 3.8 / above 3.6 | 1.1 / 2.7 | 3.2 / 4.2 |

At the fast corners the drive should therefore stay within about 1 dB of compression in high
gain. The datasheet gives every device's voltages and the retunes that set this line-up.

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

Five faults are planted by the sign-off run, each a patch in tests/faults/ applied to a copy
of the project, and each must turn its row from met to failed. In the CI run on commit 79b611b
four were caught, and gain_mirror_x10 did not run, because its patch had lost the first lines
that call it a deliberate test bug when it was rebased onto the split cascode. With those lines
back, its patch applied to a copy fails idd at 47.1 mA (`signoff sim ... idd --corner tt`):

| Fault | Slip | Row it fails | Result |
|---|---|---|---|
| m2_no_dnw | M2's tub drawn without its deep n-well | LVS of akiden_output | LVS mismatch |
| rdac_tenth_length | Rdac at a tenth of its length, schematic and layout | model_code_top | code 31 against at most 27 (ff_hot) |
| gain_mirror_x10 | M3 drawn with ten times its fingers against its own diode finger | idd | 47.1 mA against 14 |
| sar_polarity | the controller keeps the trial bit when cmp is low | sar_bench | 33 failures |
| steering_swapped | the steering halves' gates swapped, so that gain_lo high selects the high gain | dump_share_lo | at most 9e-9 against 0.4 to 0.6, at all five corners |

The trim yield, the crossings, the model's long records and the clock spur are longer runs,
recorded in the datasheet from their make targets. The items still open, each with its reason,
are listed in signoff/pending, which CI prints.

The CI run on a clean clone of commit 79b611b (8 cores, empty HOME) took 1313 s of wall time.
The later CI run on a clean clone of commit 1ef6e01, which changed documents alone, gave the same
row figures but took 4066 s, well over the 30 minutes that CI aims at. Its machine ran every
bench more slowly, and p1db_lo at tt took 229 s there on its own against 82 s before. The
checks' times come from each configuration's report.json:

| Check | Jobs | Time on 79b611b (s) | Time on 1ef6e01 (s) |
|---|---|---|---|
| signoff/akiden.toml, spec | 8 | 1252 | 3897 |
| signoff/akiden.toml, faults | 1, after the spec | 10 | 46 |
| signoff/akiden_comp.toml, spec | 1, beside akiden's | 446 | 846 |
| signoff/akiden_dac.toml, spec | 1, beside akiden's | 114 | 205 |
| signoff/akiden_output.toml, DRC, LVS, extraction, spec and faults | 1, beside akiden's | 55, 6, 4, 57 and 12 | 94, 8, 7, 96 and 16 |
| signoff/akiden_mirror.toml, spec | 1, beside akiden's | 50 | 72 |

akiden's spec sets the wall time. The gain step added 12 runs to the 80 it had:

| Bench added | Runs | Each, one run timed on its own (s) |
|---|---|---|
| p1db_lo | 5 | 82 (tt) |
| switching | 5 | 79 to 94, at an 8 ps step |
| ip3_lo | 2 (ss_cold, ss_hot) | about 150, five corners in 246 s on 3 jobs |
| model | 5, as before | 248 to 264, with the low-gain block run and chain P1dB |

The single-run times are from `signoff sim` while designing, with up to four other runs on the
machine. The low-gain S-parameters share the sparam deck and its trim, and the steering fault
reruns sparam, a few seconds a corner. Before the gain step the same spec took 894 s (CI run on
commit 871aa6c) and 1110 s (on commit 648ad0c, the same circuits), so the step cost about 2 to
6 minutes of wall time.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V for the gain stage, bias, DAC, comparator and logic, 1 bond wire, and a second pad (dump) on its own wire for the gain step's dumped current |
| vdd_pa | supply | 1.71 to 1.89 V for the output stage alone, 2 bond wires, from the same supply as vdd (the trim centres mid on vdd/2) |
| vss | supply | ground and substrate, 2 bond wires |
| vss_pa | supply | the output stage's ground, 3 bond wires |
| src | ground | M3's source, the degeneration bond wire (1 nH) to board ground |
| rf_in | input | 50 ohm source, through the board inductor Lg and 1 bond wire |
| rf_out | output | 50 ohm load, AC coupled on chip, 1 bond wire |
| iref | input | 100 uA reference current into the mirror |
| clk | input | 10 MHz calibration clock |
| rst_n | input | active-low reset, the calibration starts at its release |
| done | output | high once the trim code is held |
| gain_lo | input | high selects the 6 dB lower gain, a CMOS level from 0 to vdd |

## Key parameters

| Parameter | Value |
|---|---|
| Output stack | M1, M2 nfet_01v8 720/0.15 um (60 fingers), each in its own deep n-well tub, 5.8 mA at tt (5.2 to 6.8 mA over the corners), M1 as two 30-finger halves about its diode finger |
| Gain stage | M3 nfet_01v8 480/0.15 um, 4.8 mA at tt (4.0 to 5.9 mA), in its own tub with its body on src; M4 as three 240/0.15 um devices on M3's drain, M4a always on gout and the steered half M4b (to gout) and M4c (to dump); 110 ohm poly resistor (20 um wide) across L1 |
| Gain step | gain_lo through a kit buffer and inverter; each steering gate a divider of two 6 kohm res_high_po from vdd and from its logic level, with 2 pF MIM (about 7 ns), on at vdd and off at vdd/2; the divider that is low draws about 0.15 mA |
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
and 1.89 V and -40, 27 and 85 C (the drift bench of the CI run on commit 79b611b, also
`make drift`):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Midpoint error per volt of supply, at 27 C (mV/V) | 304 | 405 | 341 | 276 | 236 |
| Midpoint error per kelvin, at 1.8 V (mV/K) | 0.48 | 0.50 | 0.47 | 0.38 | 0.37 |
| Worst held midpoint error (mV) | 64 | 137 | 61 | 51 | 90 |
| OP1dB at that point (dBm) | 8.8 | 9.0 | 8.7 | 8.6 | 8.5 |

A calibration takes 13 clock cycles (1.3 us at 10 MHz), so the rule is to calibrate at every
transmit enable. Run clk, pulse rst_n low for at least one clock period, and once done is
high, hold clk low and start RF. The code stays held with the clock stopped. While clk runs,
its edges reach rf_out as sidebands at multiples of 10 MHz from the carrier (datasheet, Clock
spur), and those sidebands fall on the IM3 products of two tones spaced by a multiple of 10 MHz,
such as the ip3 benches' tones 40 MHz apart.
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
    make touchstone      # sparam at the five corners, one S2P file a corner and mode in build/touchstone
    make flow            # the controller through the stock flow into build/flow

`make touchstone` writes build/touchstone/akiden_CORNER_hi.s2p (high gain) and
akiden_CORNER_lo.s2p (low gain) for each of the five corners, from the sparam bench after its
trim: port 1 is rf_in and port 2 rf_out, 50 ohm, 0.1 to 10 GHz, with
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
| sparam | trims on the operating point, prints the stage currents and each array's current over its diode finger's there, then S-parameters from 0.1 to 10 GHz (ngspice sp analysis), with the frequency of peak S21, S21's variation across 2.40 to 2.48 GHz and where K and abs(delta) are worst; then gain_lo high at the same code, the dump half's share of M3's current in each mode, and the same figures in low gain (named _lo) with the step |
| p1db | trims, then 34 steps of 5 ns from -35 to -2 dBm available at 2.44 GHz, at least 3 dB past the input P1dB; also prints the compression at the last step, the gain load's rms current per um of width, the peak Vds and Vgd of M1 to M4 at P1dB and at the last step, and the input at which the first of them reaches 1.95 V |
| p1db_lo | the p1db deck (benches/include/p1db_deck.inc) with gain_lo high after the trim and the drive 6 dB higher, -29 to +4 dBm available; also prints M3's least drain current and the steered devices' voltages |
| ip3 | trims, then tones at 2.42 and 2.46 GHz at -30 and -36 dBm each, 70 ns at a 2 ps step and reltol 1e-6 |
| ip3_lo | the ip3 deck (benches/include/ip3_deck.inc) with gain_lo high after the trim |
| switching | trims, then a -30 dBm tone at 2.44 GHz with gain_lo rising at 25 ns and falling at 175 ns, 325 ns at an 8 ps step; settling of rf_out's envelope to 0.2 dB after each edge and the midpoint's largest move |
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
| model | fits the Verilog-A model's terms from block runs of akiden_output and akiden_gain at the corner (the output stage's only over the drive that keeps M1 and M2 within 1.95 V, the gain stage's in each mode, in low gain 3 dB past its own P1dB), runs the model's stepped P1dB in each mode at the code the transistors' chain trimmed to and compares the two |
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
