akiden_comp offset, decision delay and supply current

X1 vdd 0 clk mid cmp akiden_comp
V1 vdd 0 {vdd}

* 10 MHz clock, falling edges at 50 ns + k * 100 ns
Vclk clksrc 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
Rclk clksrc clk 100

* mid source: follower output impedance and the stack's midpoint capacitor
Bmid src 0 V = {vdd/2} + v(acc) + v(ovd)
Rsrc src mid 10
Csrc mid 0 30p

* Bisection on mid. After each rising edge a 5 ns window moves acc by the
* step of that cycle, down when cmp is high and up when it is low, and the
* step halves every cycle from 16 mV to 31 uV.
Vwin win 0 PWL(0 0
+ 101.5n 0 102n 16m 106.5n 16m 107n 0
+ 201.5n 0 202n 8m 206.5n 8m 207n 0
+ 301.5n 0 302n 4m 306.5n 4m 307n 0
+ 401.5n 0 402n 2m 406.5n 2m 407n 0
+ 501.5n 0 502n 1m 506.5n 1m 507n 0
+ 601.5n 0 602n 0.5m 606.5n 0.5m 607n 0
+ 701.5n 0 702n 0.25m 706.5n 0.25m 707n 0
+ 801.5n 0 802n 0.125m 806.5n 0.125m 807n 0
+ 901.5n 0 902n 62.5u 906.5n 62.5u 907n 0
+ 1001.5n 0 1002n 31.25u 1006.5n 31.25u 1007n 0)
Bacc 0 acc I = v(win) * (1 - 2 * u(v(cmp) - {vdd/2}))
* 5 nF with the 5 ns window makes each window's amplitude in volts its step
Cacc acc 0 5n
Racc acc 0 1T

* Overdrive of 1 mV about the threshold found: low, high, low on the
* decisions at 1150, 1250 and 1350 ns.
Vovd ovd 0 PWL(0 0 1102n 0 1103n -1m 1202n -1m 1203n 1m 1302n 1m 1303n -1m)

.control
set num_threads=1
save v(vdd) v(clk) v(cmp) v(mid) i(V1)
tran 20p 1.4u 0 100p

let half = v(vdd)[0] / 2
meas tran threshold find v(mid) at=1100n > /dev/null
let offset_mv = (threshold - half) * 1e3

meas tran tclk1 when v(clk)=half fall=1 td=1240n > /dev/null
meas tran trise when v(cmp)=half rise=1 td=1240n > /dev/null
meas tran tclk2 when v(clk)=half fall=1 td=1340n > /dev/null
meas tran tfall when v(cmp)=half fall=1 td=1340n > /dev/null
let decide_ns = (trise - tclk1) * 1e9
if tfall - tclk2 > trise - tclk1
  let decide_ns = (tfall - tclk2) * 1e9
end

meas tran charge integ i(V1) from=100n to=1100n > /dev/null
let icomp_ua = -charge / 1u * 1e6

print offset_mv decide_ns icomp_ua
.endc

.end
