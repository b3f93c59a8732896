Akiden supply current, RF off, clock running
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half akiden_top

.include $ROOT/benches/include/clock.inc

* RF ports terminated
Rs rf_in 0 50
Rl rf_out 0 50

.save v(xdut.mid) i(Vdd)

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc
tran 0.1n 300n
meas tran idd_avg avg i(Vdd) from=100n to=300n
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
