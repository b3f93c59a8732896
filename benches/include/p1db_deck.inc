* The P1dB deck of benches/p1db.sp and benches/p1db_lo.sp. The including deck sets gain_lo_set,
* 0 for high gain and 1 for gain_lo high after the trim (the trim is the same in both modes), and
* drive, the factor on the stimulus's emf.
.include ../../spice/akiden_top.spice
.include sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* comparator clock stopped
Vclk clk 0 0

.include p1db_stimulus.inc
.csparam gain_lo_set={gain_lo_set}

.control
set num_threads=1
.include trim.inc
if gain_lo_set > 0.5
.include gain_lo.inc
end
.include p1db_run.inc
.endc
