# wardrow synthesis: run as `yosys -c flow/synth.tcl` with, in the environment,
#   WR_LIB  Liberty (one corner)   WR_VERILOG  space-separated sources   WR_TOP  top module
#   WR_OUT  output netlist         WR_TIEHI / WR_TIELO / WR_BUF  "cell pin" / "cell in out"
# Maps onto our Liberty only; fails unless every cell left is a wr33_ cell.
yosys -import
foreach v {WR_LIB WR_VERILOG WR_TOP WR_OUT WR_TIEHI WR_TIELO WR_BUF} {
  if {![info exists ::env($v)]} { puts "wardrow: error: $v not set"; exit 2 }
}
set lib $::env(WR_LIB)
read_liberty -lib $lib
foreach f $::env(WR_VERILOG) { read_verilog -defer $f }
hierarchy -check -top $::env(WR_TOP)
synth -flatten -top $::env(WR_TOP)
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell {*}$::env(WR_TIEHI) -locell {*}$::env(WR_TIELO)
insbuf -buf {*}$::env(WR_BUF)
opt_clean -purge
check -assert
select -assert-none t:* t:wr33_* %d
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(WR_OUT)
