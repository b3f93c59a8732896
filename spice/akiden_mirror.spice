* akiden_mirror: copies of the 100 uA reference, sent as currents to the diodes in the RF arrays
.subckt akiden_mirror vdd vss iref vb1 vbgain

* reference and its two copies, one common-centroid nfet array
XMref_a iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMref_b iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc1_a p1 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc1_b p1 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc3_a p3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc3_b p3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 um long for matching and output resistance; 16 um keeps the overdrive near 0.2 V, so the
* copies stay saturated under the pfet diodes at 1.71 V

* pfet mirrors that push each copy out, one common-centroid pfet array
XMp1_da p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp1_db p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp1_oa vb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp1_ob vb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp3_da p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp3_db p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp3_oa vbgain p3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp3_ob vbgain p3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* 24 um each side: about 0.35 V of overdrive, which leaves the outputs 0.5 V above their
* saturation with the diodes at 0.81 V (ss_cold)

.ends akiden_mirror
