* akiden_sar under d_cosim (Icarus), with a kit buffer on every pin
* Needs build/cosim/akiden_sar.vvp (make cosim).

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt akiden_sar_io vdd vss clk rst_n cmp b0 b1 b2 b3 b4 half

* input buffers
Xclk_in clk vss vss vdd vdd clk_x sky130_fd_sc_hd__buf_2
Xrst_in rst_n vss vss vdd vdd rst_x sky130_fd_sc_hd__buf_2
Xcmp_in cmp vss vss vdd vdd cmp_x sky130_fd_sc_hd__buf_2

* controller
* The bridges would add 1 ns each by default, so their delays are set to 1 ps and the kit
* buffers alone set the edges.
Asense [rst_x cmp_x clk_x] [rst_d cmp_d clk_d] sar_sense
Acore [rst_d cmp_d clk_d] [done_d q4_d q3_d q2_d q1_d q0_d] sar_core
Adrive [done_d q4_d q3_d q2_d q1_d q0_d] [done_a q4_a q3_a q2_a q1_a q0_a] sar_drive

* output buffers
Xhalf_out done_a vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xb4_out q4_a vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
Xb3_out q3_a vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
Xb2_out q2_a vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
Xb1_out q1_a vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
Xb0_out q0_a vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2

.model sar_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* The reset code leaves Icarus at time zero, and a d_cosim delay shorter than ngspice's first
* time point (tstep/100) gets a warning, so it is 100 ps, still small against the 150 ns settling.
.model sar_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/akiden_sar.vvp"] delay=100p
* dac_bridge takes its levels as numbers, not nodes, so it drives the nominal supply and the
* buffers, powered from the real vdd, restore the level (during a supply ramp too).
.model sar_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends akiden_sar_io
