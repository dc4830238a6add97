current_design sequencer

# BENCH CLOCK, 32 MHz
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PORTS
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {pd freeze level[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PD is asynchronous, so its release is not timed. On the first edges after it
# every flop but the first synchroniser stages loads its own reset value.
set_false_path -from [get_ports pd]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
