Akiden held-code drift over supply and temperature, and P1dB at the worst held point
.include $ROOT/spice/akiden_top.spice
.include $ROOT/benches/include/sources.inc

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo akiden_top

* comparator clock stopped
Vclk clk 0 0

.param drive=1
.include $ROOT/benches/include/p1db_stimulus.inc

.control
set num_threads=1

* trim at the corner
.include $ROOT/benches/include/trim.inc
setplot const
let worst_mv = -1
let worst_vdd = 0
let worst_temp = 0
let error_mv = vector(9)
let index = 0

* hold the code over supply and temperature
foreach temp_c -40 27 85
  option temp = $temp_c
  foreach supply 1.71 1.8 1.89
    alter vdd dc = $supply
    let vsup = $supply
    let setcode = code
.include $ROOT/benches/include/set_code.inc
    alter vhalf dc = $supply
    op
    let held_mv = 1000*(v(xdut.mid) - $supply/2)
    set held = "$&held_mv"
    setplot const
    let held_mv = $held
    let error_mv[index] = held_mv
    if abs(held_mv) > worst_mv
      let worst_mv = abs(held_mv)
      let worst_vdd = $supply
      let worst_temp = $temp_c
    end
    let index = index + 1
  end
end

* error_mv runs over supply fastest: index = 3 * temperature + supply
let per_volt = (error_mv[5] - error_mv[3]) / 0.18
let per_kelvin = (error_mv[7] - error_mv[1]) / 125
echo "held_error_mv = $&worst_mv"
echo "held_worst_vdd = $&worst_vdd"
echo "held_worst_temp = $&worst_temp"
echo "drift_mv_per_v = $&per_volt"
echo "drift_mv_per_k = $&per_kelvin"

* P1dB at the worst held point
option temp = $&worst_temp
alter vdd dc = $&worst_vdd
let vsup = worst_vdd
let setcode = code
.include $ROOT/benches/include/set_code.inc
alter vhalf dc = $&worst_vdd
echo $&worst_vdd > held_vdd.txt
.include $ROOT/benches/include/p1db_run.inc
.endc
.end
