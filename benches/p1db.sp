Akiden output P1dB, stepped-amplitude transient at 2.44 GHz
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half akiden_top

* comparator clock stopped
Vclk clk 0 0

.param drive=1
.include $ROOT/benches/include/p1db_stimulus.inc

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc
.include $ROOT/benches/include/p1db_run.inc
.endc
.end
