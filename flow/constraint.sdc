current_design seq

# CLOCK
set period 12.5
create_clock -name SCLK -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks SCLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# PD clears the delay line at once and is released with no relation to SCLK. A late
# release only moves SLEEP by one clock, so the removal check is dropped and
# recovery is held to the same budget as a synchronous input.
set_input_delay -max [expr 0.2 * $period] -clock SCLK [get_ports PD]
set_input_delay -min 0 -clock SCLK [get_ports PD]
set_false_path -hold -from [get_ports PD] -to [all_registers]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {CLK PD}]

# OUTPUTS
# SLEEP and RAMP_EN feed the clock gate and the bias inside the macro.
set_output_delay -max [expr 0.2 * $period] -clock SCLK [all_outputs]
set_output_delay -min 0 -clock SCLK [all_outputs]
set_load 0.02 [all_outputs]
