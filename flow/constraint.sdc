# Trim register constraints

current_design trim_reg

# Clock
# The chip loads the register from its fuses or its control bus, taken here
# to run at 50 MHz, a usual rate for a slow configuration bus.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Inputs from the bus, reset included
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition 0.2 $inputs

# Outputs to the level shifters of the analog block
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
