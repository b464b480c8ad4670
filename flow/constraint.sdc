current_design stim_sequencer

set clk_period 1000.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# PORT BUDGETS
# The inputs come from host registers on the same 1 MHz clock, and the outputs feed the level
# shifters of the analog blocks. A fifth of the period on each side still leaves most of the
# cycle to the sequencer, so the ports never bind.
set_input_delay $io_budget -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_budget -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
