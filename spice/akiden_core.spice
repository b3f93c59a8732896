* akiden_core: the five analog cells joined, with the estimated loads of the routes between them
.subckt akiden_core vdd vss vdd_pa vss_pa in src gout d1 d2 mid out iref clk cmp b0 b1 b2 b3 b4 half gain_lo dump
Xgain vdd vss in src gout vbgain gain_lo dump akiden_gain
Xoutput vdd_pa vss vss_pa gout vb1 vg2 d1 d2 mid out akiden_output
Xmirror vdd vss iref vb1 vbgain akiden_mirror
Xdac vdd vss b0 b1 b2 b3 b4 half vg2 akiden_dac
Xcomp vdd vss clk mid cmp akiden_comp

* estimated wire loads of the bias copies' routes from akiden_mirror
Cw_vb1 vb1 vss 40f
Cw_vbgain vbgain vss 30f
.ends akiden_core
