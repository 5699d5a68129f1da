# wardrow block constraints (sourced by flow/pnr.tcl and flow/sta.tcl), period WR_PERIOD (ns).
# WR_CLOCK names the clock port of a registered block: the clock `clk` at that port times every
# flop-to-flop path (clock-to-output + logic + setup; ideal until flow/pnr.tcl builds the tree,
# propagated after). Its other inputs and its outputs connect to flops on the same clock tree:
# they are launched and captured where the tree reaches a flop of the block (-reference_pin),
# with no external clock-to-output or setup time counted. WR_CLOCK empty: a block between
# registers elsewhere; a virtual clock `vclk` launches every input and captures every output (no
# flop in the path). Input transition WR_INPUT_TRAN (ns) on every input, a clock port's
# included; output load WR_LOAD (pF).
if {$::env(WR_CLOCK) != ""} {
  create_clock -name clk -period $::env(WR_PERIOD) [get_ports $::env(WR_CLOCK)]
  set wr_ref [list -reference_pin [lindex [all_registers -clock_pins] 0]]
  set wr_data_inputs [delete_from_list [all_inputs] [get_ports $::env(WR_CLOCK)]]
} else {
  create_clock -name vclk -period $::env(WR_PERIOD)
  set wr_ref {}
  set wr_data_inputs [all_inputs]
}
set_input_delay 0 -clock [all_clocks] {*}$wr_ref $wr_data_inputs
set_output_delay 0 -clock [all_clocks] {*}$wr_ref [all_outputs]
set_input_transition $::env(WR_INPUT_TRAN) [all_inputs]
set_load $::env(WR_LOAD) [all_outputs]
