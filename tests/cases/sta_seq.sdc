# 687.5 MHz (the prescaler output), inputs from an inv_1-strength driver, 20 fF out.
create_clock -name clk -period 1.4545 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d e rst_n}]
set_output_delay 0 -clock clk [get_ports q]
set_driving_cell -lib_cell wr33_inv_1 -pin Y [get_ports {d e rst_n clk}]
set_load 0.02 [get_ports q]
