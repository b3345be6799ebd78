# Trim search constraints

set period 1000.0

# Define the calibration clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# Apply the 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the comparator result
# cmp settles within 400 ns of the strobe edge and holds until the next strobe,
# which comes at least 32 cycles later.
set_input_delay -clock clk -max 400.0 [get_ports cmp]
set_input_delay -clock clk -min 2.0 [get_ports cmp]

# Budget the registered outputs
set_output_delay -clock clk -max 200.0 [get_ports {strobe done trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {strobe done trim[*]}]

# Bound the asynchronous inputs
# ready passes two synchroniser flops and rst_n comes from a pad with no phase
# relation to clk, so both keep a setup-side bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports {ready rst_n}]
set_max_delay -ignore_clock_latency 500.0 -from [get_ports {ready rst_n}]
set_false_path -hold -from [get_ports {ready rst_n}]
