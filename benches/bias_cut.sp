Akiden with one bias copy cut, stage currents, midpoint, trim code and S21
.include $ROOT/spice/akiden_inductors.spice
.include $ROOT/benches/include/sources.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* akiden_top and akiden_core in one, with a cut resistor in each copy's feed and an ammeter on
* the stack's supply pad
.param rcut_stack=1m rcut_gain=1m
.subckt bias_cut_top vdd vss rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo
Xgain vddc vssc in src gout bias gain_lo dump akiden_gain
Xoutput vdd_pa vssc vss_pa gout vb1_out vg2 d1 d2 mid out akiden_output
Xmirror vddc vssc iref vb1 vbgain akiden_mirror
Xdac vddc vssc b0 b1 b2 b3 b4 half vg2 akiden_dac
Xcomp vddc vssc clk mid cmp akiden_comp
Rcut_stack vb1 vb1_out {rcut_stack}
Rcut_gain vbgain bias {rcut_gain}

XWvdd vdd vddc akiden_bondwire n=1
XWvdd_pa vdd vdd_pa_pad akiden_bondwire n=2
Vstack vdd_pa_pad vdd_pa 0
XWvss vssc vss akiden_bondwire n=2
XWvss_pa vss_pa vss akiden_bondwire n=3
XWdump vdd dump akiden_bondwire n=1
XWsrc src vss akiden_bondwire n=1
XWin in_board in akiden_bondwire n=1
XWout out rf_out akiden_bondwire n=1

XL1 vddc gout vssc akiden_ind_onchip l={ind_l1}
XL2 d1 mid vss_pa akiden_ind_onchip l={ind_l2}
XL3 vdd_pa d2 vss_pa akiden_ind_onchip l={ind_l3}
XLg rf_in in_board akiden_ind_board l={ind_lg}
.ends bias_cut_top

Xdut vdd 0 rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo bias_cut_top

* comparator clock stopped
Vclk clk 0 0

* ports, 50 ohm
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* three passes: both copies in place, the stack's copy cut, the gain stage's copy cut
setplot const
let pass = 0
repeat 3
  setplot const
  if pass = 0
    set case = intact
  end
  if pass = 1
    set case = stack_cut
    alterparam rcut_stack = 1e12
    reset
  end
  if pass = 2
    set case = gain_cut
    alterparam rcut_stack = 1m
    alterparam rcut_gain = 1e12
    reset
  end
  alter vhalf dc = 0
.include $ROOT/benches/include/trim.inc
  let stack_ma = 1000*i(v.xdut.vstack)
  let gain_ma = 1000*@m.xdut.xgain.xm3.msky130_fd_pr__nfet_01v8[id]
  let mid_v = v(xdut.mid)
  echo "stack_ma_$case = $&stack_ma"
  echo "gain_ma_$case = $&gain_ma"
  echo "mid_v_$case = $&mid_v"
  echo "code_$case = $&code"
  sp lin 1 2.44e9 2.44e9
  let s21_db = db(s_2_1)
  echo "s21_db_$case = $&s21_db"
  setplot const
  let pass = pass + 1
end
.endc
.end
