Akiden start-up calibration, controller and comparator in the loop, RF off
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sar_cosim.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 500k

* high gain
Vgain_lo gain_lo 0 0

* reset released at 225 ns, between clock edges
Vrstgen rstgen 0 pwl(0 0 225n 0 226n {vdd})
Rrst rstgen rst_n 50

.include $ROOT/benches/include/calib_stimulus.inc

* RF ports terminated
Rs rf_in 0 50
Rl rf_out 0 50

.save v(vdd) v(clk) v(rst_n) v(half) v(xdut.mid) v(b0) v(b1) v(b2) v(b3) v(b4)

.control
set num_threads=1
tran 0.5n 1.7u
let mid = v(xdut.mid)
let done = v(half)
set wr_singlescale
set wr_vecnames
wrdata calib.txt vdd clk rst_n done mid b0 b1 b2 b3 b4
.endc
.end
