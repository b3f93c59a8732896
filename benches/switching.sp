Akiden gain step switching, gain_lo up then down under a -30 dBm tone at 2.44 GHz
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* comparator clock stopped
Vclk clk 0 0

* 50 ohm source, -30 dBm available, and 50 ohm load
* The peak emf is sqrt(8 x 50 ohm x 1 mW x 10^(dBm/10)).
.param fin=2.44e9 pin_dbm=-30
Vemf e1 0 sin(0 {sqrt(0.4*pwr(10, pin_dbm/10))} {fin})
Rs e1 rf_in 50
Rl rf_out 0 50

* gain_lo edges
* The tone settles within 15 ns, and each edge gets 150 ns, which measure.switching needs for
* a settling time of up to 100 ns and the final level after it.
.param t_rise=25n t_fall=175n t_stop=325n
.csparam t_rise={t_rise} t_fall={t_fall} t_stop={t_stop}

.save v(rf_out) v(gain_lo) v(xdut.mid)

.control
set num_threads=1
.include $ROOT/benches/include/trim.inc

* gain_lo rises and falls with 1 ns edges, its high level on the supply
let rise_end = t_rise + 1n
let fall_end = t_fall + 1n
alter @vgain_lo[pwl] = [ 0 0 $&t_rise 0 $&rise_end $&vsup $&t_fall $&vsup $&fall_end 0 ]

* An 8 ps step reads the tone 0.02 dB below a 4 ps run, and moves the settling times by
* under 0.01 ns.
tran 4p $&t_stop 0 8p

let mid = v(xdut.mid)
set wr_singlescale
set wr_vecnames
wrdata switching.txt rf_out gain_lo mid
.endc
.end
