akiden_sar_io demo: one calibration in d_cosim against a fixed comparator pattern
.include benches/include/sar_cosim.inc

.param vdd=1.8
.csparam vdd={vdd}

Vdd vdd 0 {vdd}

* clock and reset
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50
Vrst rst_n 0 PWL(0 0 200n 0 201n {vdd})

* comparator pattern, changing 1 ns after each falling edge
* The codes should run 10000, 11000, 10100, 10110, 10111 and hold 10110 from the 13th edge.
Vcmp cmp 0 PWL(0 0 500n 0 501n {vdd} 700n {vdd} 701n 0 900n 0 901n {vdd} 1300n {vdd} 1301n 0)

Xsar vdd 0 clk rst_n cmp b0 b1 b2 b3 b4 half akiden_sar_io

.control
set num_threads=1
save v(b0) v(b1) v(b2) v(b3) v(b4) v(half)
tran 1n 1.6u
rusage time
let vth = vdd / 2
let code = 16 * (v(b4) gt vth) + 8 * (v(b3) gt vth) + 4 * (v(b2) gt vth) + 2 * (v(b1) gt vth) + (v(b0) gt vth)
meas tran code_reset find code at=500n
meas tran code_bit4 find code at=700n
meas tran code_bit3 find code at=900n
meas tran code_bit2 find code at=1100n
meas tran code_bit1 find code at=1300n
meas tran code_final find code at=1590n
meas tran done_at when v(half)={vdd/2} rise=1
let done_edges = floor((done_at - 200.5n) / 100n) + 1
print done_edges
.endc
.end
