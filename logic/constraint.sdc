# dsm decimator timing

current_design dsm_decimator

# modulator clock, 5.12 MHz
set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# OUT and CHOP come from the modulator on the same CLK. CHOP toggles 0.59 ns after the rising
# edge at the fast corners and 1.35 ns at the slow ones (clkgen bench), and OUT settles within
# 10 ns after the falling edge, so the inputs get that window. The reset and the outputs to
# the hub's logic are given a fifth of the period.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set modulator [get_ports {out_bit chop_bit}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_input_delay -max [expr {0.5 * $clk_period + 10.0}] -clock clk $modulator
set_input_delay -min 0.5 -clock clk $modulator
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# 5 % on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
