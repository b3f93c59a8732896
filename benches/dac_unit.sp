akiden_dac current of one unit sink

Xdut vdd 0 b0 b1 b2 b3 b4 half vg2 akiden_dac

Vdd vdd 0 {vdd}
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vhalf half 0 0

* vg2 held at vdd, so Rdac carries nothing and Vhold carries bit 0's one unit through its
* switch, which holds the sink's drain where it sits in use
Vhold vdd vg2 0

.control
set num_threads=1
op
let unit_ua = 1e6 * i(vhold)
print unit_ua
.endc

.end
