Akiden output stage alone, M2 to M1 RF current ratio at 2.44 GHz
.include $ROOT/spice/akiden_inductors.spice

Xdut vdd 0 0 in vb1 vg2 d1 d2 mid out akiden_output

* supply, and the mirror's 100 uA copy into M1's diode finger
Vdd vdd 0 {vdd}
Vg2 vg2 0 {vdd}
Ib1 vdd vb1 100u

* output tanks and load
XL2 d1 mid 0 akiden_ind_onchip l={ind_l2}
XL3 vdd d2 0 akiden_ind_onchip l={ind_l3}
XWout out rf_out akiden_bondwire n=1
Rl rf_out 0 50

* drive through a DC block
Vin src 0 dc 0 ac 1
Cblock src in 100p
Rin in 0 100k

.csparam vsup={vdd}

.control
set num_threads=1

* vg2 search: at the mirror's current mid follows vg2 one for one, so a few corrections settle it
op
let guess = vsup/2 + v(vb1)
set vgate = $&guess
repeat 4
  alter vg2 dc = $vgate
  op
  let guess = $vgate + vsup/2 - v(mid)
  set vgate = $&guess
end
alter vg2 dc = $vgate
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"

* ratio of the voltages across the two equal output capacitors
ac lin 1 2.44e9 2.44e9
let ratio = mag(v(d2) - v(out)) / mag(v(d1) - v(out))
echo "ratio = $&ratio"
.endc
.end
