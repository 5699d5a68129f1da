# wardrow block constraints (sourced by flow/pnr.tcl and flow/sta.tcl). A combinational block
# between registers: a virtual clock at WR_PERIOD (ns) launches every input and captures every
# output (no flop in the library yet: no clock-to-output or setup time). Input transition
# WR_INPUT_TRAN (ns), output load WR_LOAD (pF).
create_clock -name vclk -period $::env(WR_PERIOD)
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $::env(WR_INPUT_TRAN) [all_inputs]
set_load $::env(WR_LOAD) [all_outputs]
