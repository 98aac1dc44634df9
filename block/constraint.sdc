current_design zd_periphery

set clk_period 4.0
set io_fraction 0.2

create_clock -name virtual_clock -period $clk_period

set_input_delay [expr {$clk_period * $io_fraction}] -clock virtual_clock [all_inputs]
set_output_delay [expr {$clk_period * $io_fraction}] -clock virtual_clock [all_outputs]

# PORT ENVIRONMENT
set_driving_cell -lib_cell zd_buf_2 -pin X [all_inputs]
set_load 0.024 [all_outputs]   ;# four zd_inv_2 inputs
