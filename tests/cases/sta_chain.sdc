# Virtual 687.5 MHz clock (the prescaler output), inputs from an inv_1-strength driver, 20 fF out.
create_clock -name vclk -period 1.4545
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_driving_cell -lib_cell wr33_inv_1 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
