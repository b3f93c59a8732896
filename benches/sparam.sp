Akiden S-parameters after the operating-point trim, high gain then low gain
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* comparator clock stopped
Vclk clk 0 0

* ports, 50 ohm
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc

* stage currents and bias ratios on the trimmed operating point
* vdd_pa feeds M2 alone, so its wire carries the stack current. vss_pa returns M1 and its
* diode finger, and the difference is the diode's current.
let stack_a = l.xdut.xwvdd_pa.lbond#branch
let diode1_a = l.xdut.xwvss_pa.lbond#branch - stack_a
let gain_a = @m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]
let diode3_a = @m.xdut.xcore.xgain.xmd3.msky130_fd_pr__nfet_01v8[id]
let m1_ratio = stack_a / diode1_a
let m3_ratio = gain_a / diode3_a
let stack_ma = 1000*stack_a
let gain_ma = 1000*gain_a
echo "m1_ratio = $&m1_ratio"
echo "m3_ratio = $&m3_ratio"
echo "stack_ma = $&stack_ma"
echo "gain_ma = $&gain_ma"

* the dump half's share of M3's current, high gain
let dump_share_hi = @m.xdut.xcore.xgain.xm4c.msky130_fd_pr__nfet_01v8[id] / gain_a
echo "dump_share_hi = $&dump_share_hi"

sp dec 400 1e8 1e10
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
set wr_singlescale
set wr_vecnames
wrdata sparam.txt s11 s21 s12 s22

* low gain at the same code
.include $ROOT/benches/include/gain_lo.inc
op
let gain_a = @m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]
let dump_share_lo = @m.xdut.xcore.xgain.xm4c.msky130_fd_pr__nfet_01v8[id] / gain_a
echo "dump_share_lo = $&dump_share_lo"
sp dec 400 1e8 1e10
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata sparam_lo.txt s11 s21 s12 s22
.endc
.end
