# Calibration controller constraints
current_design cal_ctrl

# Master clock of 160 kHz
create_clock -name clk -period 6250 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Kit buffers on both sides of every port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets against the mean clock arrival at the registers
# Give the outside a fifth of the period, and let inputs change from 0.5 ns after the edge.
# The release of rst_n is timed like the other inputs, because cal_ctrl has no reset synchroniser and its source must release it in step with clk.
source /opt/signoff/sdc.tcl
set port_clock [at_mean_arrival clk]
set data_inputs [get_ports {rst_n en cmp}]
set_input_delay {*}$port_clock -max 1250 $data_inputs
set_input_delay {*}$port_clock -min 0.5 $data_inputs
set_output_delay {*}$port_clock -max 1250 [all_outputs]
set_output_delay {*}$port_clock -min 0 [all_outputs]
