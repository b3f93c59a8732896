akiden_mirror DAC unit current

Xdut vdd 0 iref vb1 vbgain vbdac akiden_mirror

Vdd vdd 0 {vdd}
Iref vdd iref 100u

* one DAC unit sink with its drain where the switch holds it
XMunit unit vbdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Vunit unit 0 0.6

.control
set num_threads=1
op
let unit_ua = -1e6 * i(vunit)
let vbdac_v = v(vbdac)
let vb1_v = v(vb1)
print unit_ua vbdac_v vb1_v
.endc

.end
