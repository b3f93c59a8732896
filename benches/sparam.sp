Akiden S-parameters after the operating-point trim
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half akiden_top

* comparator clock stopped
Vclk clk 0 0

* ports, 50 ohm
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc
sp dec 400 1e8 1e10
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
set wr_singlescale
set wr_vecnames
wrdata sparam.txt s11 s21 s12 s22
.endc
.end
