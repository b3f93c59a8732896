* akiden_dac: 5-bit binary-weighted current DAC into Rdac, sets vg2
.subckt akiden_dac vdd vss b0 b1 b2 b3 b4 half vg2

* load resistor and bypass
XRdac vdd vg2 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
* 5.97 kohm with its heads: about 9 mV a unit, so codes 2 to 29 span the need of every corner

* unit-current reference, Rref into ten unit diodes
* The unit current is (vdd - Vgs)/Rref, so the step Iu Rdac keeps no resistor corner or
* temperature of its own and tracks the need vdd/2 - Vgs2, which a copy of iref did not
* (design notes). Rref's twelve segments have Rdac's width and lie six on each side of it.
XRref_0 vdd ref_1 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_1 ref_1 ref_2 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_2 ref_2 ref_3 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_3 ref_3 ref_4 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_4 ref_4 ref_5 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_5 ref_5 ref_6 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_6 ref_6 ref_7 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_7 ref_7 ref_8 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_8 ref_8 ref_9 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_9 ref_9 ref_10 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_10 ref_10 ref_11 vss sky130_fd_pr__res_high_po w=1.41 l=23.2
XRref_11 ref_11 vbdac vss sky130_fd_pr__res_high_po w=1.41 l=23.2
* 67 kohm, 11.3 times Rdac, puts the trimmed codes at 4 to 6 (ss_cold) and 24 to 26 (ff_hot)
XMd0 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd5 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd7 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd8 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd9 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the DAC's unit sink, diode connected, at the centre of the sink grid
XCbd vbdac vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.2 pF holds vbdac against the switches' kick
XCbyp vg2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF, RF ground for the gate feed, 6 ns with Rdac

* bit 0, 1 unit
XMs0 vg2 b0 n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum-size switch, each unit sink sits under it in saturation
XMu0_0 n0 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit sink, 2 x 4 um: 8 um2 keeps the summed unit error near 2% at the top codes

* bit 1, 2 units
XMs1 vg2 b1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1_0 n1 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1_1 n1 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 4 units
XMs2 vg2 b2 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2_0 n2 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_1 n2 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_2 n2 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2_3 n2 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 8 units
XMs3 vg2 b3 n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu3_0 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_1 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_2 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_3 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_4 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_5 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_6 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3_7 n3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4, 16 units
XMs4 vg2 b4 n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4_0 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_1 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_2 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_3 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_4 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_5 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_6 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_7 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_8 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_9 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_10 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_11 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_12 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_13 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_14 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu4_15 n4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-unit sink, switched on by done
XMs_half vg2 half n_half vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu_half_a n_half vbdac n_mid_half vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu_half_b n_mid_half vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* two unit devices in series conduct half a unit

.ends akiden_dac
