"""Block flow for any Verilog block on the wardrow library: Yosys synthesis onto our Liberty
(flow/synth.tcl), OpenROAD place and route (flow/pnr.tcl), KLayout GDS merge (flow/merge_gds.py),
kit DRC and LVS, Icarus logic simulation, OpenSTA timing (flow/sta.tcl). The scripts in flow/
do the work; this package sets their inputs and reads their results.
Usage: python -m wardrow.flow [BLOCK ...]  (see --help)"""
