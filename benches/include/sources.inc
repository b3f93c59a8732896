* supply, reference and static calibration pins
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 500k
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vhalf half 0 0
* high gain; a low-gain deck raises gain_lo after the trim (gain_lo.inc)
Vgain_lo gain_lo 0 0
.csparam vsup={vdd}
