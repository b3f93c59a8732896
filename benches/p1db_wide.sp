Akiden output P1dB, stepped-amplitude transient at 2.44 GHz, steps 3 dB higher
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half akiden_top

* comparator clock stopped
Vclk clk 0 0

* for the crossings at 1.89 V, where compression comes past the p1db steps
.param drive=1.4125
.include $ROOT/benches/include/p1db_stimulus.inc

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc
.include $ROOT/benches/include/p1db_run.inc
.endc
.end
