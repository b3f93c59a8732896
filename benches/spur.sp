Akiden clock spur: calibration after reset, then a -30 dBm tone at 2.44 GHz with the 10 MHz clock running
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sar_gates.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 500k

* high gain
Vgain_lo gain_lo 0 0

* reset released at 25 ns, before the first clock edge
Vrstgen rstgen 0 pwl(0 0 25n 0 26n {vdd})
Rrst rstgen rst_n 50

.include $ROOT/benches/include/calib_stimulus.inc

* -30 dBm tone from 1.38 us through 50 ohm, 50 ohm load
.param fin=2.44e9
Vamp amp 0 pwl(0 0 1.38u 0 1.3801u 0.02)
Bemf e1 0 V = v(amp)*sin(6.283185307*fin*time)
Rs e1 rf_in 50
Rl rf_out 0 50

.save v(vdd) v(clk) v(rst_n) v(half) v(xdut.mid) v(b0) v(b1) v(b2) v(b3) v(b4) v(e1) v(rf_out)

.control
set num_threads=1
* The 4 ps limit holds from the start, because ngspice keeps one limit for the whole run.
tran 0.5n 1.9u 0 4p
let mid = v(xdut.mid)
let done = v(half)
let emf = v(e1)
let out = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata spur.txt vdd clk rst_n done mid b0 b1 b2 b3 b4 emf out
.endc
.end
