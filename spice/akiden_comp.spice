* akiden_comp: StrongARM comparator of mid against vdd/2, decides on the falling edge of clk

.subckt akiden_comp vdd vss clk mid cmp

* input filter on mid
XRF1 mid inp vss sky130_fd_pr__res_high_po w=1.41 l=216 $ 50 kohm unit, two in parallel match the divider's source impedance
XRF2 mid inp vss sky130_fd_pr__res_high_po w=1.41 l=216 $ same unit
XCF inp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 10 ns with 25 kohm

* vdd/2 reference
XRT vdd inn vss sky130_fd_pr__res_high_po w=1.41 l=216 $ same unit, 18 uA through the pair at 1.8 V
XRB inn vss vss sky130_fd_pr__res_high_po w=1.41 l=216 $ same unit
XCB inn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ equals XCF so both inputs take the same kickback

* clock inversion
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and precharge gates
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMCP for a mid-rail trip

* StrongARM latch
XMT tail clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ switch, well below the pair's resistance
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 um2 for about 2.5 mV sigma of pair offset
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XM1
XM3 outm outp xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch, longer than minimum for matching
XM4 outp outm xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3
XM5 outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch, longer than minimum for matching
XM6 outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM5
XM7 outm clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, resets within 5 ns
XM8 outp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM7
XM9 xp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair's drains, removes memory
XM10 xn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM9

* isolation buffers
XMIP1 om outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up sets a low trip point
XMIN1 om outm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ignores the common dip before regeneration
XMIP2 sm om vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one latch input
XMIN2 sm om vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one latch input
XMIP3 op outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of XMIP1
XMIN3 op outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XMIN1
XMIP4 sp op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XMIP2
XMIN4 sp op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of XMIN2

* set-reset latch
XMS1 q sm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XMS2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XMS3 q sm sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
XMS4 sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
XMR1 qb sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XMS1
XMR2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XMS2
XMR3 qb sp sr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XMS3
XMR4 sr q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XMS4

* output buffer
XMB1P qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on q
XMB1N qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on q
XMB2P cmp qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller input and its route
XMB2N cmp qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMB2P

* estimated wire loads
CW1 inp vss 5f
CW2 inn vss 5f
CW3 xp vss 1f
CW4 xn vss 1f
CW5 outm vss 2f
CW6 outp vss 2f
CW7 tail vss 1f
CW8 clkb vss 3f
CW9 om vss 1f
CW10 op vss 1f
CW11 sm vss 1f
CW12 sp vss 1f
CW13 q vss 1.5f
CW14 qb vss 1.5f
CW15 qn vss 1f
CW16 cmp vss 10f

.ends akiden_comp
