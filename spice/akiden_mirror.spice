* akiden_mirror: copies of the 100 uA reference, sent as currents to the diodes in the RF arrays
.subckt akiden_mirror vdd vss iref vb1 vbgain

* reference and its two copies, one common-centroid nfet array
XMref_a iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XMref_b iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc1_a p1 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc1_b p1 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc3_a p3 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc3_b p3 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* The pfet diodes hold p1 and p3 at vdd less about 1.3 V, so at ss_cold the copies' drains sit
* 0.43 V below the reference's. They are 2 um long for the output resistance to copy well there,
* and 16 um wide for an overdrive near 0.2 V.

* pfet mirrors that push each copy out, one common-centroid pfet array
XMp1_da p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XMp1_db p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XMp1_oa vb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XMp1_ob vb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XMp3_da p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XMp3_db p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XMp3_oa vbgain p3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
XMp3_ob vbgain p3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
* The pfet threshold is near 1.16 V at ss_cold, so only a low overdrive leaves the nfet copies
* any drain voltage. Four 16 um fingers 2 um long take it to 0.17 V with p1 at 0.38 V.
* With 8 by 1 um nfets and 12 by 1 um pfets the copies averaged 0.93 of iref at ss_cold with
* a sigma of 1.8%, which missed the copy rows. These sizes give 0.96 and at most 1%.

.ends akiden_mirror
