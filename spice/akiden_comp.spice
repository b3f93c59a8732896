* akiden_comp: StrongARM comparator of mid against vdd/2, deciding on the falling edge of clk

.subckt akiden_comp vdd vss clk mid cmp

* input filter
XRF1A mid rf1_1 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ 50 kohm unit in four segments, two units in parallel give the divider's own 25 kohm
XRF1B rf1_1 rf1_2 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRF1
XRF1C rf1_2 rf1_3 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRF1
XRF1D rf1_3 inp vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRF1
XRF2A mid rf2_1 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ same unit
XRF2B rf2_1 rf2_2 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRF2
XRF2C rf2_2 rf2_3 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRF2
XRF2D rf2_3 inp vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRF2
XCF inp vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF, 11.5 ns on 25 kohm with the gate of XM1 in precharge

* half-supply reference
XRTA vdd rt_1 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ same unit, 18 uA at 1.8 V and 0.7 mV sigma of ratio error
XRTB rt_1 rt_2 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRT
XRTC rt_2 rt_3 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRT
XRTD rt_3 inn vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRT
XRBA inn rb_1 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ same unit
XRBB rb_1 rb_2 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRB
XRBC rb_2 rb_3 vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRB
XRBD rb_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=54 $ segment of XRB
XCB inn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ equals XCF, so both inputs take the same kickback

* clock inversion
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sub-ns edge into the tail and precharge gates
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMCP for a mid-rail trip

* StrongARM latch
XMT tail clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ switch, far below the pair's resistance
XM1 drainp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 32 um2 at W/L 8, 0.9 mV sigma of pair offset
XM2 drainn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ matched to XM1
XM3 latchp latchn drainp vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 um2, because their 1.1 mV sigma at W 2 L 0.3 was the largest part of the offset left
XM4 latchn latchp drainn vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM3
XM5 latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice minimum length for matching
XM6 latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM5
XM7 latchp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within a few ns
XM8 latchn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM7
XM9 drainp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, leaves no memory of the last decision
XM10 drainn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM9

* Buffer each latch output before the set-reset latch. The NAND inputs load
* latchp and latchn by an amount that depends on the held state, which gave
* about 1 mV of hysteresis when they were connected directly.
XMBP1 bufp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, weak pull-up for a low trip point
XMBN1 bufp latchp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ trips below the common dip of the latch
XMBP2 setn bufp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one NAND input
XMBN2 setn bufp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one NAND input
XMBP3 bufn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XMBP1
XMBN3 bufn latchn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to XMBN1
XMBP4 resetn bufn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to XMBP2
XMBN4 resetn bufn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XMBN2

* NAND set-reset latch
XMSP1 q setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small latch, loads only the buffers
XMSP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMSP1
XMSN1 q setn stackq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down, trips near mid-rail
XMSN2 stackq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMSN1
XMRP1 qb resetn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to XMSP1
XMRP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to XMSP2
XMRN1 qb resetn stackqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to XMSN1
XMRN2 stackqb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to XMSN2

* output buffer
XMOP1 cmpb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on q
XMON1 cmpb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on q
XMOP2 cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller input and its route
XMON2 cmp cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMOP2 for a mid-rail trip

.ends akiden_comp
