* akiden_output as Magic extracts it: devices renumbered, inner nets named by position
.subckt akiden_output vdd vss vss_pa in vb1 vg2 d1 d2 mid out
X0 mid net_121_175 d2 mid sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=1.98 ps=12.33 w=12 l=0.15
X1 d2 net_121_175 mid mid sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=1.98 ps=12.33 w=12 l=0.15
X2 d1 mid sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X3 d1 net_5_855 vss_pa vss_pa sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=1.98
+ ps=12.33 w=12 l=0.15
X4 vss_pa net_5_855 d1 vss_pa sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=1.98 ps=12.33 w=12 l=0.15
X5 vb1 vb1 vss_pa vss_pa sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.15
X6 net_5_855 in sky130_fd_pr__cap_mim_m3_1 l=22.57 w=22.57
X7 net_121_175 in sky130_fd_pr__cap_mim_m3_1 l=24.69 w=24.69
.ends

.subckt akiden_other d1 vss_pa
X0 d1 stray vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
