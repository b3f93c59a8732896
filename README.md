# Akiden

Akiden is a 2.4 GHz ISM driver amplifier for the transmit chain of a sensor-node chip on SKY130.
A cascode gain stage drives a current-reuse output stage into 50 ohm, and a start-up calibration
centres the output stack's midpoint at half the supply, so both stacked devices keep equal
headroom from 1.71 to 1.89 V and from -40 to 85 C. Every block is hand-written SPICE on the
kit's devices. The calibration controller is synthesisable SystemVerilog.

```
              Lg (board)          L1                  L2, L3, Cmid
  rf_in ────────────► akiden_gain ─────gout─────► akiden_output ───────────► rf_out (50 ohm)
                          │ src ── Ls bond wire       ▲ vb1   ▲ vg2     │ mid
                          ▲ vbgain                    │       │         ▼
  iref ────────────► akiden_mirror ───────────────────┘   akiden_dac   akiden_comp ◄── clk
                          │ vbdac ───────────────────────►  ▲            │ cmp
                          │                                 │ b0..b4, half
                          │                            akiden_sar ◄─────┘ ◄── clk, rst_n ──► done
```

In the output stage, M1 and M2 are equal nfet_01v8 devices stacked on one DC current. The
mirror fixes the current through M1, so M2 works as a source follower for DC and the midpoint
follows M2's gate one for one. The DAC pulls that gate down from vdd through a resistor, and
after reset the successive-approximation controller searches the code MSB first, keeping a bit
while the comparator sees mid above vdd/2. Once the code is held, done rises and switches on a
half-unit sink, which puts the midpoint within half a step of vdd/2. At RF, Cmid holds mid at
ground, so each device is a common-source stage with its own tuned load, and each delivers half
the load current on the same bias.

## Results

Figures are on the schematic with estimated wire loads (no block is drawn yet), from
`signoff run signoff/akiden.toml` on this revision, the run that CI repeats. Rows judged over
mismatch give the worst of 8 fixed-seed samples. A dash means the row gave no figure.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 12 | 19.6 | 20.4 | 19.5 | 21.8 | 18.9 |
| Output P1dB at 2.44 GHz (dBm) | at least 0 | 7.2 | 7.0 | 6.5 | 6.4 | 6.7 |
| OIP3, -30 dBm tones at 2.42 and 2.46 GHz (dBm) | at least 9 | 17.6 | 17.3 | 16.8 | 14.9 | 15.9 |
| IM3 slope from -36 to -30 dBm | 3 within 0.3 | 2.86 | 2.98 | 2.96 | 2.93 | 2.90 |
| Rollett K, least from 0.1 to 10 GHz | above 1 | 13.1 | 9.7 | 8.6 | 10.6 | 13.4 |
| Rollett \|delta\|, greatest from 0.1 to 10 GHz | below 1 | 0.982 | 0.980 | 0.980 | 0.984 | 0.984 |
| Midpoint error after trim, 8 samples (mV) | at most 50 | 6.4 | 5.9 | 6.4 | 5.5 | 7.6 |
| Clock cycles from reset release to done, 8 samples | at most 16 | 13 | 13 | 13 | 13 | 13 |
| Trim code, 8 samples | 2 to 29 | 13 to 17 | 3 to 6 | 7 to 10 | 21 to 28 | 22 to 26 |
| Midpoint error before trim, 8 samples (mV) | reported | 21 | 118 | 96 | 86 | 97 |
| Whole circuit, gain after calibration (dB) | at least 12 | 19.5 | 20.3 | 19.4 | 21.7 | 18.9 |
| Supply current, RF off (mA) | at most 14 | 11.7 | | | | |
| Output-stage drain efficiency at P1dB (%) | at least 15 (stretch) | 33.2 | | | | |
| S11, greatest from 2.40 to 2.48 GHz (dB) | at most -10 (stretch) | -19.1 | | | | |
| Model P1dB against the transistors | within 1 dB | - | - | - | - | - |
| Controller testbench failures, unknowns after reset | 0, 0 | 0, 0 | | | | |

The controller's stock flow and the Verilog-A model are not built yet, so their rows give no
figure. The extracted figures will follow when the blocks are drawn. The last three CI runs on
clean clones (8 cores) took 129 to 159 s of wall time, of which the spec check took 110 to
134 s.

The rows still open, each with its reason, are listed in signoff/pending, which CI prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| rf_in | input | 50 ohm source, through the board inductor Lg |
| rf_out | output | 50 ohm load, AC coupled on chip |
| iref | input | 100 uA reference current into the mirror |
| clk | input | 10 MHz calibration clock |
| rst_n | input | active-low reset, the calibration starts at its release |
| done | output | high once the trim code is held |

## Key parameters

| Parameter | Value |
|---|---|
| Output stack | M1, M2 nfet_01v8 720/0.15 um (60 fingers), 6.7 mA at tt |
| Gain stage | M3, M4 nfet_01v8 480/0.15 um, 4 mA, 85 ohm poly resistor across L1 |
| Inductors (lumped, outside the core) | L1 1.8 nH, L2 and L3 2.8 nH, Q 8; Lg 4.3 nH, Q 30; bond wire 1 nH |
| Cmid | 31 pF MIM |
| DAC | 5 bits, 1.7 uA unit at tt, half unit on done, Rdac 5.9 kohm, about 10 mV a step |
| Comparator | StrongARM with an 8 um2 input pair, decides on the falling clock edge 150 ns after each code change |
| Calibration time | 13 clock cycles from rst_n release to done |

## Running it

The project needs `signoff`, the sign-off tool installed on the project's machines, which
runs the benches at every corner and judges each figure against the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list.

It also needs ngspice 45 with Icarus Verilog support for d_cosim, Icarus Verilog, Yosys, the
sky130A kit under PDK_ROOT, and Python 3.11 with the packages in requirements.txt. On a fresh
machine of the project's kind, one command installs the Python packages and runs the whole
sign-off, and one installs them and runs the tests:

    make signoff
    make test

CI runs `bash .ci/run`, which also installs any missing tool from Debian's packages, runs
`make test` and `make signoff`, prints signoff/pending and its own wall time.

While designing, one bench runs at one corner with `make bench BENCH=p1db CORNER=ss_hot`
(that is, `signoff sim signoff/akiden.toml p1db --corner ss_hot`).

| Folder | Contents |
|---|---|
| spice/ | one cell a file, akiden_core, akiden_top and the lumped inductors |
| rtl/ | the calibration controller |
| benches/ | ngspice decks and their includes |
| logic/ | controller testbenches, the d_cosim wrapper and their make rules |
| measure/ | Python reduction of the benches' waveforms, run as post scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | tests of measure/, with their inputs in tests/cases/ |
| doc/ | design review, design notes, block notes |

## Benches

| Bench | What it does |
|---|---|
| sparam | trims on the operating point, then S-parameters from 0.1 to 10 GHz (ngspice sp analysis) |
| p1db | trims, then 30 steps of 5 ns from -35 to -6 dBm available at 2.44 GHz |
| ip3 | trims, then tones at 2.42 and 2.46 GHz at -30 and -36 dBm each, 70 ns at a 2 ps step and reltol 1e-6 |
| idd | trims, then 300 ns with the clock running and RF off, mean supply current over the last 200 ns |
| calib | controller in d_cosim and the comparator in the loop, reset released at 225 ns, 1.7 us |
| whole | supply ramp from 0 with rst_n low, calibration, then a -30 dBm tone at 2.44 GHz from 1.66 us |
| comp | comparator offset, decision time and current (no row judges it) |
| sar | controller testbench and reset test in Icarus |

The RF benches trim with the controller's own rule, MSB first with the comparison made on the
operating point, and then switch the half-unit on. In calib and whole, every pin of the
controller passes through a kit sky130_fd_sc_hd__buf_2 at transistor level, so the DAC switches
see real CMOS edges. The clock, reset and RF source each come through a 50 ohm source
impedance, and the reference current is a 100 uA source with 500 kohm in parallel.

Note that ngspice hangs when the controller's Icarus image is missing, so the make targets
build it first (`make cosim`).
