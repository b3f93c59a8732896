* akiden_output: current-reuse output stage
.subckt akiden_output vdd vss vss_pa in vb1 vg2 d1 d2 mid out

* lower device in its own deep n-well, body on vss_pa
XM1 d1 g1 vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=720 l=0.15 nf=60
+ ad=104.4 as=107.88 pd=737.4 ps=761.98
* 60 fingers of 12 um: 1:60 to the mirror's reference finger for 6 mA; wide fingers keep Vgs low for vg2 headroom

* upper device in its own deep n-well, body on mid
XM2 d2 g2 mid mid sky130_fd_pr__nfet_01v8 w=720 l=0.15 nf=60
+ ad=104.4 as=107.88 pd=737.4 ps=761.98
* equal to M1, so the loop settles where Vgs2 equals vb1

* tub junctions, fixed at their bias
* These stand in for the kit's parasitic diodes (pw2dn 900 um2 a tub, ps2dn 1300 um2 a tub). The
* diode models carry a near-zero series resistance that spoils the transient's IM3 by 20 to 30 dB,
* and every junction stays reverse biased, so their capacitance at bias is all that matters.
Ctub2 mid vdd 290f
Ctub1 vss_pa vdd 250f
Cdnw vdd vss 280f

* gate coupling and bias feeds
XCc1 g1 in sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF against about 1.7 pF of gate with its Miller part, which leaves g1 0.54 of the gain stage's swing
XCc2 g2 in sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* 2.45 pF, larger than Cc1 because mid's residual swing (about 7% of the drive) degenerates M2.
* M2's RF current then stays at 0.97 to 1.04 of M1's over the corners.
XRb1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=6
XRb2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=6
* about 3.3 kohm: 50x the gate node's RF impedance, and 9 ns with the gate node for the trim step

* midpoint hold and d1 tuning across L2
XCmid mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=125 l=125
* 31 pF keeps mid at RF ground
XCt1 d1 mid sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCt2 d2 vdd sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* 0.75 pF each, with the device and output loading, tunes L2 and L3 with the package in place

* output coupling
XCo1 out d1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCo2 out d2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 3.2 pF each, 20 ohm at 2.44 GHz in series with the 50 ohm load

* supply decoupling, vdd to vss_pa
* The bond wires of vdd and vss_pa (1.2 nH together) ring with it near 0.7 GHz, well below the
* band, and the resistor in series with the larger part damps that resonance.
XCdec1 vdd vss_pa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 10 pF direct, the RF return of the output current
XCdec2 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=122 l=122
* 30 pF behind the damping resistor
XRdamp ndamp vss_pa sky130_fd_pr__res_generic_po w=34 l=1
* about 1.5 ohm, near the resonance's characteristic impedance of 5.4 ohm divided by 3.6

* estimated wire loads
Cw_g1 g1 vss 20f
Cw_g2 g2 vss 20f
* d1, d2 and out run over a vss_pa shield
Cw_d1 d1 vss_pa 40f
Cw_d2 d2 vss_pa 40f
Cw_out out vss_pa 40f
.ends akiden_output
