# tcam_seq: one 4 ns clock (a step of the sequence), ports at 0.4 ns, 5 % derates.
# Port delays count from the mean clock arrival at the registers (signoff's sdc.tcl): before the
# clock tree that is '-clock clk'; read again once the tree is built (::clock_tree_built 1) it adds
# the tree's mean latency through -reference_pin.
create_clock -name clk -period 4.0 [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
# drivers and loads: a buf_2 drives each input; each output drives a tile buffer's input and wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside 0.4 $inputs
set_output_delay {*}$outside 0.4 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
