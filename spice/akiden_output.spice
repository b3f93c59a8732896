* akiden_output: current-reuse output stage
.subckt akiden_output vdd vss vss_pa in vb1 vg2 d1 d2 mid out

* lower device in its own deep n-well, body on vss_pa
XM1 d1 g1 vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=720 l=0.15 nf=60
+ ad=104.4 as=107.88 pd=737.4 ps=761.98
* 60 fingers of 12 um; wide fingers keep Vgs low for vg2 headroom

* M1's diode, one finger at the centre of M1's array, fed 100 uA by akiden_mirror
XRiso vb1 diode vss sky130_fd_pr__res_high_po w=0.69 l=6
* 3.3 kohm keeps the mirror's pfet drains, and their well capacitance to vdd, off vss_pa
XMd1 diode diode vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=13.7 l=0.15 nf=1
+ ad=3.973 as=3.973 pd=27.98 ps=27.98
* 13.7 um, not 12. The diode sits at its own Vgs while M1's drain sits at mid, so at L 0.15 the
* copy runs high, and more so at the fast corners. At this width M1 carries 53.5 (ss_cold) to
* 66.6 (ff_hot) times the diode's current on the trimmed operating point, 5.2 to 6.8 mA.
XCd1_1 diode vss_pa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCd1_2 diode vss_pa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCd1_3 diode vss_pa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCd1_4 diode vss_pa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 2 pF to M1's own source. Referred to vss_pa, the diode sees none of the ground's RF
* bounce, which it would otherwise rectify and so lower M1's current.

* upper device in its own deep n-well, body on mid
XM2 d2 g2 mid mid sky130_fd_pr__nfet_01v8 w=720 l=0.15 nf=60
+ ad=104.4 as=107.88 pd=737.4 ps=761.98
* equal to M1, so the loop settles where Vgs2 equals vb1

* stopper ahead of both gates
XRstop in feed sky130_fd_pr__res_generic_po w=16.9 l=1.65
* About 5 ohm. With L1 retuned to 1.05 nH towards the band, gout's tank and the output tanks both
* run inductive below their resonances and the Miller feedback of Cgd gave K below 1 near 2 GHz.
* Damping the output stage's input holds K where the signal power is small. Across the output
* tanks the same damping took drain efficiency at P1dB from 45% to 18% (design notes).

* gate coupling and bias feeds
* A MIM from the kit's generator is 30 um on a side at most, so the larger capacitors are equal
* units in parallel, sized on area and perimeter for the value given beside each group.
XCc1_1 g1 feed sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
XCc1_2 g1 feed sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
* 2 pF in two units, against about 1.7 pF of gate with its Miller part, which leaves g1 0.54 of the gain stage's swing
XCc2_1 g2 feed sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69
XCc2_2 g2 feed sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69
* 2.45 pF in two units, larger than Cc1 because mid's residual swing (about 7% of the drive) degenerates M2.
* M2's RF current then stays at 0.89 to 0.96 of M1's over the corners in the whole circuit.
XRb1 diode g1 vss sky130_fd_pr__res_high_po w=0.69 l=6
XRb2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=6
* about 3.3 kohm: 50x the gate node's RF impedance, and 9 ns with the gate node for the trim step

* midpoint hold and d1 tuning across L2
XCmid_1 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_2 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_3 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_4 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_5 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_6 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_7 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_8 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_9 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_10 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_11 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_12 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_13 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_14 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_15 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_16 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_17 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
XCmid_18 mid vss_pa sky130_fd_pr__cap_mim_m3_1 w=29.32 l=29.32
* 31 pF in 18 units keeps mid at RF ground
XCt1 d1 mid sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
XCt2 d2 vdd sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
* 0.6 pF each. The drawn drains hold most of the tank capacitance, so Ct is only the fine tune.
* At 0.4 pF the peak of S21 sat 0.03 GHz higher, but M2's Vds at P1dB reached 1.946 V at ff_cold.

* output coupling
XCo1_1 out d1 sky130_fd_pr__cap_mim_m3_1 w=28.23 l=28.23
XCo1_2 out d1 sky130_fd_pr__cap_mim_m3_1 w=28.23 l=28.23
XCo2_1 out d2 sky130_fd_pr__cap_mim_m3_1 w=28.23 l=28.23
XCo2_2 out d2 sky130_fd_pr__cap_mim_m3_1 w=28.23 l=28.23
* 3.2 pF each in two units, 20 ohm at 2.44 GHz in series with the 50 ohm load

* supply decoupling, vdd to vss_pa
* The bond wires of vdd and vss_pa (1.2 nH together) ring with it near 0.7 GHz, well below the
* band, and the resistor in series with the larger part damps that resonance.
XCdec1_1 vdd vss_pa sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCdec1_2 vdd vss_pa sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCdec1_3 vdd vss_pa sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCdec1_4 vdd vss_pa sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCdec1_5 vdd vss_pa sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCdec1_6 vdd vss_pa sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
* 10 pF direct in six units, the RF return of the output current
XCdec2_1 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_2 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_3 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_4 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_5 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_6 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_7 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_8 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_9 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_10 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_11 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_12 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_13 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_14 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_15 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_16 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_17 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCdec2_18 vdd ndamp sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
* 30 pF in 18 units behind the damping resistor
XRdamp ndamp vss_pa sky130_fd_pr__res_generic_po w=56.1 l=1.65
* about 1.5 ohm, near the resonance's characteristic impedance of 5.4 ohm divided by 3.6
* The generator's shortest poly resistor is 1.65 um, so it is 56.1 um wide for the same 1/34 of a square.
.ends akiden_output
