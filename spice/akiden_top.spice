* akiden_top: core with its inductors, board input inductor and bond wire
.include akiden_inductors.spice
.include akiden_core.spice

.subckt akiden_top vdd vss rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gnd_board
Xcore vdd vss in src gout d1 d2 mid rf_out iref clk cmp b0 b1 b2 b3 b4 half akiden_core

* gain-stage load and output tanks
XL1 vdd gout vss akiden_ind_onchip l=1.8n
XL2 d1 mid vss akiden_ind_onchip l=2.8n
XL3 vdd d2 vss akiden_ind_onchip l=2.8n

* input match and source degeneration, off chip
XLg rf_in in akiden_ind_board l=4.3n
XLs src gnd_board akiden_bondwire
.ends akiden_top
