current_design calibration

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS
# The comparator latch decides on the rising edge, and comp is sampled on the falling one.
set_input_delay 100 -clock clk [get_ports comp]
set_input_delay 200 -clock clk [get_ports {start rst_n}]

# OUTPUTS
set_output_delay 200 -clock clk [get_ports {trim[*] done saturated}]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
