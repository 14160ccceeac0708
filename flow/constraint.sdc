# Trim search constraints

current_design nuklo_trim_sar

# Clock
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Inputs from the measurement logic and outputs to the DAC, on the same clock
set io_delay [expr {0.2 * $clock_period}]
set data_inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]
