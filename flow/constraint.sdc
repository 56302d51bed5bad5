source /opt/signoff/sdc.tcl

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
# comp comes from the output inverter of the comparator latch, which is about an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
# each output drives the gate buffers of two bottom-plate drivers or a switch, with its line
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# inputs
# the latch resolves within 8 ns of the falling edge (comparator_resolve) and holds its
# decision until the next falling edge, so comp is timed from the falling edge
set_input_delay {*}$outside -clock_fall -max 8.0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports comp]
# rst_n is asynchronous and reaches only the two synchroniser flops, where a late release costs
# one clock. It is budgeted a fifth of the period, like a source clocked by clk
set_input_delay {*}$outside -max 12.5 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# outputs
# the DAC settling bench allows the drivers 3 ns after the rising edge, before the comparator
# latches at the end of the half period
set_output_delay {*}$outside -max 59.5 [get_ports {hi[*] lo[*] sample_top pump}]
set_output_delay {*}$outside -min 0.0 [get_ports {hi[*] lo[*] sample_top pump}]
# sample_in moves on the falling edge and gets the same 3 ns from it
set_output_delay {*}$outside -clock_fall -max 59.5 [get_ports sample_in]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports sample_in]
# sample_in also releases the drivers, so hi and lo get the same 3 ns from the falling edge,
# and each of their paths is timed only from the edge that launches it
set_output_delay {*}$outside -clock_fall -max 59.5 -add_delay [get_ports {hi[*] lo[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay [get_ports {hi[*] lo[*]}]
set_false_path -rise_from [get_clocks clk] -through [get_ports {hi[*] lo[*]}] -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through [get_ports {hi[*] lo[*]}] -rise_to [get_clocks clk]
# the code and flags are taken by the digital side on the next rising edge, and its own path
# is given a fifth of the period
set_output_delay {*}$outside -max 12.5 [get_ports {data[*] valid ready cal_fault}]
set_output_delay {*}$outside -min 0.0 [get_ports {data[*] valid ready cal_fault}]
