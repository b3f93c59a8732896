* The OIP3 deck of benches/ip3.sp and benches/ip3_lo.sp. The including deck sets gain_lo_set:
* 0 for high gain, 1 for gain_lo high after the trim, which is the same in both modes.
.include ../../spice/akiden_top.spice
.include sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* comparator clock stopped
Vclk clk 0 0

* two-tone 50 ohm source and 50 ohm load
.param f1=2.42e9 f2=2.46e9
Vamp amp 0 0.02
Bemf e1 0 V = v(amp)*(sin(6.283185307*f1*time) + sin(6.283185307*f2*time))
Rs e1 rf_in 50
Rl rf_out 0 50

.save v(rf_out) v(e1) v(xdut.mid)

.csparam gain_lo_set={gain_lo_set}

.control
set num_threads=1
.include trim.inc
if gain_lo_set > 0.5
.include gain_lo.inc
end
* IM3 sits about 60 dB below the tones, and 2 ps at reltol 1e-6 keeps the integration error well under it
option reltol=1e-6
tran 2p 70n 0 2p
let out = v(rf_out)
let emf = v(e1)
set wr_singlescale
set wr_vecnames
wrdata ip3_30.txt emf out
alter Vamp dc = 0.01002
tran 2p 70n 0 2p
let out = v(rf_out)
let emf = v(e1)
wrdata ip3_36.txt emf out
.endc
