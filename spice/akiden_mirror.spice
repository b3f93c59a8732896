* akiden_mirror: bias from the 100 uA reference
.subckt akiden_mirror vdd vss iref vb1 vbgain vbdac

* reference: a long, wide diode takes iref
* XMr and XMc are four 5 um fingers each, drawn a b b a a b b a
XMr_0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMr_1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMr_2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMr_3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40 um2 in all for 0.8 mV sigma; W/L 10 keeps Vgs near 0.8 V, so XMc stays in saturation under p1
XMc_0 p1 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc_1 p1 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc_2 p1 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc_3 p1 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* copies 100 uA; a short copy of a short diode spread the DAC's unit current by 9% (design notes)

* PMOS mirror: six diodes share the copy
XM12 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM14 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM15 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM16 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM17 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/1 keeps Vsg low, 17 uA each

* six copies feed the reference finger
XM30 ref p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM31 ref p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM32 ref p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM33 ref p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM34 ref p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM35 ref p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference finger, the unit of M1 and M3
XM10 ref ref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* one 12 um finger at 100 uA, the current density of M1 and M3

* filtered gate feeds to the RF devices
XRf1 ref vb1 vss sky130_fd_pr__res_high_po w=0.69 l=18
XCf1_0 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf1_1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf1_2 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf1_3 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRf2 ref vbgain vss sky130_fd_pr__res_high_po w=0.69 l=18
XCf2_0 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf2_1 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf2_2 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCf2_3 vbgain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 9 kohm and 2 pF, a 9 MHz pole well below the band; each capacitor is
* four 16 um units, since one device stops at 30 um

* DAC reference, one more copy
XM18 vbdac p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC diodes: ten unit sinks in parallel, 1.7 uA each at tt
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
