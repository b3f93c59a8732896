# akiden_sar at the 10 MHz calibration clock

source /opt/signoff/sdc.tcl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# kit buffers at every pin
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# The comparator decides on the falling edge and its set-reset latch holds the result until the
# next one, so cmp settles by 60 ns. The minimum of 0 is kept as a margin for the hold check.
set_input_delay {*}$outside -max 60 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# rst_n is asynchronous and only reaches the reset synchroniser, so it keeps a bound on its
# arrival and no removal check.
set_input_delay {*}$outside -max 0 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the DAC settles for 150 ns before the comparator decides
set_output_delay {*}$outside -max 40 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
