Akiden whole circuit: supply ramp, calibration after reset, then a -30 dBm tone at 2.44 GHz
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sar_gates.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* supply ramps from 0 in 100 ns, the reference follows it
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref pwl(0 0 100n 100u)
Rref vdd iref 500k

* high gain
Vgain_lo gain_lo 0 0

* reset held low through the ramp, released at 325 ns
Vrstgen rstgen 0 pwl(0 0 325n 0 326n {vdd})
Rrst rstgen rst_n 50

.include $ROOT/benches/include/calib_stimulus.inc

* -30 dBm tone from 1.66 us through 50 ohm, 50 ohm load
.param fin=2.44e9
Vamp amp 0 pwl(0 0 1.66u 0 1.6601u 0.02)
Bemf e1 0 V = v(amp)*sin(6.283185307*fin*time)
Rs e1 rf_in 50
Rl rf_out 0 50

* The gain window needs 16 points a period, and with the controller in kit cells the solver
* steps up to 36 ps there. A spare source with a corner every 20 ps from the burst on sets the step.
Vtick tick 0 pwl(0 0 20p 1 40p 0) r=0 td=1.66u
Rtick tick 0 1k

.save v(vdd) v(clk) v(rst_n) v(half) v(xdut.mid) v(b0) v(b1) v(b2) v(b3) v(b4) v(e1) v(rf_out)

.control
set num_threads=1
tran 0.5n 1.68u
let mid = v(xdut.mid)
let done = v(half)
let emf = v(e1)
let out = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vdd clk rst_n done mid b0 b1 b2 b3 b4 emf out
.endc
.end
