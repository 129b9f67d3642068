# Constraints of the trim logic devtick_trim (flow/config.mk). Times in ns, loads in pF (sky130hd Liberty).
# The flow reads this file before the clock tree and again after it (flow/post_cts.tcl, with
# ::clock_tree_built set), so that the port delays count from the mean clock arrival at the registers.

current_design devtick_trim

source /opt/signoff/sdc.tcl

# Reference clock: up to 1 MHz
create_clock -name clk_ref -period 1000 [get_ports clk_ref]

# Ring clock: the top code reaches 38.8 MHz at ff, 1.98 V with res and cap high (make crossings,
# extracted ring); 50 MHz keeps margin
create_clock -name osc -period 20 [get_ports osc]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Clock crossings
# The ring's Gray count is the one path from osc to clk_ref, into gray_meta. A false path would
# leave the skew between its bits unbounded, and the count is only safe while that skew stays
# under one osc period, so the crossing gets a 20 ns bound with no hold check instead. Nothing
# from clk_ref reaches the osc registers but rst_n, whose release there is not timed.
set_max_delay 20 -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks osc]

# 5% on cell and net delays, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The macro's pins are driven and loaded by logic of the same kit
set data_inputs [get_ports {rst_n en start target[*] code_in[*]}]
set data_outputs [get_ports {sel[*] done miss trim_code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk_ref osc}]
set_load 0.01 $data_outputs

# Quasi-static pins of the macro, all against clk_ref: a fifth of the period on each side, counted
# from the mean clock arrival at the registers once the tree is built. rst_n is an asynchronous
# reset: its input delay bounds its recovery and removal at the clk_ref registers; at the osc
# registers it is cut with the clk_ref to osc false path. en and start enter through the synchronisers.
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 200 $data_inputs
set_input_delay {*}$outside -min 0 $data_inputs
set_output_delay {*}$outside -max 200 $data_outputs
set_output_delay {*}$outside -min 0 $data_outputs
