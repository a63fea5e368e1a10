current_design vref_ctrl

# The platform takes the ABC target from a variable of exactly this name.
set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

# VIRTUAL CLOCK
create_clock -name virtual_clock -period $clk_period
set_input_delay $io_delay -clock virtual_clock [all_inputs]
set_output_delay $io_delay -clock virtual_clock [all_outputs]

# BOUNDARY
# Each segment line drives the gate of a 40 um trim switch, about 0.1 pF, and
# every output gets that load.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.1 [all_outputs]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
