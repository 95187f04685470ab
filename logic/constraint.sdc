# dsm decimator timing

current_design dsm_decimator

# modulator clock, 5.12 MHz
set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# OUT, CHOP and the reset come from the modulator on its own clock, and data and valid go to
# the hub's logic on the same clock. Each side is given a fifth of the period.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# 5 % on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
