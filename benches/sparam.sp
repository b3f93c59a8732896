Akiden S-parameters after the operating-point trim
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half 0 akiden_top

* ports, 50 ohm
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc
sp dec 50 1e8 1e10
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
set wr_singlescale
set wr_vecnames
wrdata sparam.txt s11 s21 s12 s22
meas sp s21_db find vdb(s21) at=2.44e9
let mag11 = db(s11)
meas sp s11_db find mag11 at=2.44e9
let dlt = mag(s11*s22 - s12*s21)
let kk = (1 - mag(s11)^2 - mag(s22)^2 + dlt^2)/(2*mag(s12*s21))
meas sp k_min min kk
meas sp delta_max max dlt
.endc
.end
