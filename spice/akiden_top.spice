* akiden_top: core with its inductors, board input inductor and package bond wires
.include akiden_inductors.spice
.include akiden_core.spice
* the kit's cells, for the gain step's pin buffer
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vdd and vss are the board's supply and ground
.subckt akiden_top vdd vss rf_in rf_out iref clk cmp b0 b1 b2 b3 b4 half gain_lo
Xcore vddc vssc vdd_pa vss_pa in src gout d1 d2 mid out iref clk cmp b0 b1 b2 b3 b4 half gain_lo dump akiden_core

* package
XWvdd vdd vddc akiden_bondwire n=1
XWvdd_pa vdd vdd_pa akiden_bondwire n=2
XWvss vssc vss akiden_bondwire n=2
XWvss_pa vss_pa vss akiden_bondwire n=3
XWdump vdd dump akiden_bondwire n=1
* a vdd pad of its own for the gain step's dumped current, off the gain stage's vdd (vddc)
XWsrc src vss akiden_bondwire n=1
XWin in_board in akiden_bondwire n=1
XWout out rf_out akiden_bondwire n=1

* gain-stage load and output tanks
* L2 and L3 lie over a patterned ground shield tied to vss_pa. With their end capacitance on the
* substrate, the output swing drove the gain stage's ground through the vss bond wires and K fell
* to 1.13 at 1.95 GHz.
XL1 vddc gout vssc akiden_ind_onchip l={ind_l1}
XL2 d1 mid vss_pa akiden_ind_onchip l={ind_l2}
XL3 vdd_pa d2 vss_pa akiden_ind_onchip l={ind_l3}

* input match, off chip, with the input bond wire as part of it
XLg rf_in in_board akiden_ind_board l={ind_lg}
.ends akiden_top
