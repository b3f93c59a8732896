* akiden_mirror: bias from the 100 uA reference
.subckt akiden_mirror vdd vss iref vb1 vbgain vbdac

* reference finger, the unit of M1 and M3
XM10 iref iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* one 12 um finger at 100 uA, the current density of M1 and M3

* filtered gate feeds to the RF devices
XRf1 iref vb1 vss sky130_fd_pr__res_high_po w=0.69 l=18
XCf1_0 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf1_1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf1_2 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf1_3 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRf2 iref vbgain vss sky130_fd_pr__res_high_po w=0.69 l=18
XCf2_0 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf2_1 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf2_2 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf2_3 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 9 kohm and 2 pF, a 9 MHz pole well below the band; each capacitor is
* four 16 um units, since one device stops at 30 um

* DAC reference from a resistor of Rdac's kind
* The unit current is then (vdd - Vgs)/Rref, so the step Iu Rdac keeps no resistor corner or
* temperature of its own and grows where Vgs is low. It tracks the need vdd/2 - Vgs2, which a
* copy of iref did not (design notes).
XRref_0 vdd ref_1 vss sky130_fd_pr__res_high_po w=1.41 l=72
XRref_1 ref_1 ref_2 vss sky130_fd_pr__res_high_po w=1.41 l=72
XRref_2 ref_2 ref_3 vss sky130_fd_pr__res_high_po w=1.41 l=72
XRref_3 ref_3 vbdac vss sky130_fd_pr__res_high_po w=1.41 l=72
* 90 kohm puts the trimmed codes at 4 to 6 (ss_cold) and 24 to 26 (ff_hot)
* four straight 72 um segments in series, side by side in one guard ring

* DAC diodes: ten unit sinks in parallel, 1.6 uA each at tt
XM20 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM28 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM29 vbdac vbdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCbd vbdac vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.2 pF holds vbdac against the switches' kick

.ends akiden_mirror
