* akiden_sar as sky130_fd_sc_hd cells from the stock flow's synthesis, with a kit buffer on every pin
* Needs build/logic/akiden_sar_gates.spice (make sar-gates).

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/akiden_sar_gates.spice

.subckt akiden_sar_io vdd vss clk rst_n cmp b0 b1 b2 b3 b4 half

* input buffers
Xclk_in clk vss vss vdd vdd clk_x sky130_fd_sc_hd__buf_2
Xrst_in rst_n vss vss vdd vdd rst_x sky130_fd_sc_hd__buf_2
Xcmp_in cmp vss vss vdd vdd cmp_x sky130_fd_sc_hd__buf_2

* controller
Xcore vdd vss clk_x rst_x cmp_x q4 q3 q2 q1 q0 done akiden_sar

* output buffers
Xhalf_out done vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xb4_out q4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
Xb3_out q3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
Xb2_out q2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
Xb1_out q1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
Xb0_out q0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2

.ends akiden_sar_io
