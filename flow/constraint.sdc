# ---------------------------------------------------------------------------
# constraint.sdc   hacor_test timing at 20 MHz on tck
# ---------------------------------------------------------------------------

current_design hacor_test

set period       50.0
set input_max    10.0
set input_min     0.0
set output_max   10.0
set output_min    0.0
set output_load   0.02
set uncertainty   0.25

# Clock
create_clock -name tck -period $period [get_ports tck]
set_clock_uncertainty $uncertainty [get_clocks tck]

# Inputs and outputs
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  -clock tck -max $input_max  $inputs
set_input_delay  -clock tck -min $input_min  $inputs
set_output_delay -clock tck -max $output_max [all_outputs]
set_output_delay -clock tck -min $output_min [all_outputs]
set_load $output_load [all_outputs]

# por_n is released by the supply detector long before the tester's first
# tck edge, so removal is not checked. Recovery keeps the input delay.
set_false_path -hold -from [get_ports por_n]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
