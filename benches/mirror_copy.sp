akiden_mirror copies of iref into stand-in diode fingers of M1 and M3

Xdut vdd 0 iref vb1 vbgain akiden_mirror

Vdd vdd 0 {vdd}
Iref vdd iref 100u

* stand-in diode fingers, sources on 0 V like vss_pa and src
* The ammeters sit between the copies and the diodes, so each diode's gate and drain stay on
* its own copy and the copy's output sits at the diode's Vgs, as it will in the RF arrays.
Vstack vb1 dstack 0
XMstack dstack dstack 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
Vgain vbgain gain_feed 0
Rgain gain_feed dgain 3.3k
XMgain dgain dgain 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* M3's diode sits behind akiden_gain's 3.3 kohm isolating resistor

.control
set num_threads=1
op
let stack_ratio = i(vstack) / 100u
let gain_ratio = i(vgain) / 100u
let vb1_v = v(vb1)
let vbgain_v = v(vbgain)
let iref_v = v(iref)
echo "stack_ratio = $&stack_ratio"
echo "gain_ratio = $&gain_ratio"
echo "vb1_v = $&vb1_v"
echo "vbgain_v = $&vbgain_v"
echo "iref_v = $&iref_v"
.endc

.end
