Akiden noise figure at 2.44 GHz after the operating-point trim, estimated from .noise
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* ngspice has no periodic noise analysis, so the comparator is held idle with its clock low
* and its switching noise on mid is missing. The figure is an estimate on that account.
Vclk clk 0 0

* 50 ohm source and load
* Both terminations are noiseless. The source's own noise is put back at 290 K below, and the
* load's noise belongs to the receiver, not the amplifier.
Vsrc e1 0 dc 0 ac 1
Rs e1 rf_in 50 noisy=0
Rl rf_out 0 50 noisy=0

* ngspice refuses .noise under KLU, so the solver is held at Sparse.
.options sparse

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc

noise v(rf_out) vsrc lin 3 2.43e9 2.45e9 1
setplot previous

* input-referred density at 2.44 GHz against the source at 290 K
let density = inoise_spectrum[1]
let source = 4*1.380649e-23*290*50
let nf_db = 10*log10(1 + density^2/source)
let gain_db = 20*log10(onoise_spectrum[1]/inoise_spectrum[1])
echo "nf_db = $&nf_db"
echo "noise_gain_db = $&gain_db"

* shares of the output noise from two poly resistors
let total = onoise_spectrum[1]^2
let rbg_pct = 100*(onoise_r.xdut.xcore.xgain.xrbg.rbody[1]^2 + onoise_r.xdut.xcore.xgain.xrbg.rhead[1]^2)/total
let rl_pct = 100*onoise_r.xdut.xcore.xgain.xrl.rsky130_fd_pr__res_generic_po[1]^2/total
echo "rbg_noise_pct = $&rbg_pct"
echo "rl_noise_pct = $&rl_pct"
.endc
.end
