Akiden supply current, RF off, clock running
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

.include $ROOT/benches/include/clock.inc

* RF ports terminated
Rs rf_in 0 50
Rl rf_out 0 50

.save v(xdut.mid) i(Vdd) @l.xdut.xwvdd_pa.lbond[i] @l.xdut.xwvdd.lbond[i]
+ @m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc
tran 0.1n 300n
meas tran idd_avg avg i(Vdd) from=100n to=300n
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"

* current budget: output stage, core pad, the gain stage's drain within it, and the reference
meas tran ipa_avg avg @l.xdut.xwvdd_pa.lbond[i] from=100n to=300n
meas tran icore_avg avg @l.xdut.xwvdd.lbond[i] from=100n to=300n
meas tran igain_avg avg @m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id] from=100n to=300n
let output_stage_ma = 1000*ipa_avg
let core_ma = 1000*icore_avg
let gain_stage_ma = 1000*igain_avg
let bias_dac_comp_ma = core_ma - gain_stage_ma
let reference_ma = idd_ma - output_stage_ma - core_ma
echo "output_stage_ma = $&output_stage_ma"
echo "gain_stage_ma = $&gain_stage_ma"
echo "bias_dac_comp_ma = $&bias_dac_comp_ma"
echo "reference_ma = $&reference_ma"
.endc
.end
