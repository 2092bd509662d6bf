current_design ibrel_block

set period 10.0
create_clock -name clk -period $period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_input_delay [expr {$period * 0.2}] -clock clk $inputs
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
