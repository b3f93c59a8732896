akiden_mirror copies of iref into stand-in diode fingers of M1 and M3

Xdut vdd 0 iref vb1 vbgain akiden_mirror

Vdd vdd 0 {vdd}
Iref vdd iref 100u

* stand-in diode fingers behind their isolating resistors, sources on 0 V like vss_pa and src
* The ammeters sit between the copies and the resistors, so each copy's output sits at its
* diode's Vgs plus the resistor's drop, as it will in the RF arrays.
Vstack vb1 stack_feed 0
XRstack stack_feed dstack 0 sky130_fd_pr__res_high_po w=0.69 l=6
XMstack dstack dstack 0 0 sky130_fd_pr__nfet_01v8 w=13.7 l=0.15 nf=1
+ ad=3.973 as=3.973 pd=27.98 ps=27.98
Vgain vbgain gain_feed 0
XRgain gain_feed dgain 0 sky130_fd_pr__res_high_po w=0.69 l=6
XMgain dgain dgain 0 0 sky130_fd_pr__nfet_01v8 w=11.7 l=0.15 nf=1
+ ad=3.393 as=3.393 pd=23.98 ps=23.98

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
