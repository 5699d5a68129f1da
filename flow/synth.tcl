# wardrow synthesis: run as `yosys -c flow/synth.tcl` with, in the environment,
#   WR_LIB  Liberty (the slow corner)   WR_VERILOG  space-separated sources   WR_TOP  top module
#   WR_OUT  output netlist         WR_TIEHI / WR_TIELO / WR_BUF  "cell pin" / "cell in out"
#   WR_PERIOD  clock period in ns: ABC's delay target (-D, in ps; on our blocks so far it changes no
#              mapping: &nf maps for least delay with or without it)
#   WR_DONT_USE  cells ABC must not map to (taps, fillers, ties)
# No -constr: with it ABC buffers and upsizes for an assumed driver and load, and OpenROAD's
# repair on the placed wires then ends worse (ma_decode at ss: -1.825 ns routed against -1.757).
# Maps onto our Liberty only; fails unless every cell left is a wr33_ cell. Registers map onto the
# library's flops (dfflibmap; dfflegalize inside it builds a missing kind from one it has where
# that is exact: a falling-edge flop with an inverted clock, a set flop from a reset one with D
# and Q inverted, a plain flop with its reset tied off) and fail where it is not (a latch, a flop
# with both set and reset). A register's initial value fails too: a flop has no power-up state,
# only its reset, and dfflibmap would drop the value silently.
yosys -import
foreach v {WR_LIB WR_VERILOG WR_TOP WR_OUT WR_TIEHI WR_TIELO WR_BUF WR_PERIOD WR_DONT_USE} {
  if {![info exists ::env($v)]} { puts "wardrow: error: $v not set"; exit 2 }
}
set lib $::env(WR_LIB)
read_liberty -lib $lib
foreach f $::env(WR_VERILOG) { read_verilog -defer $f }
hierarchy -check -top $::env(WR_TOP)
synth -flatten -top $::env(WR_TOP)
select -assert-none a:init
dfflibmap -liberty $lib
set dont_use {}
foreach c $::env(WR_DONT_USE) { lappend dont_use -dont_use $c }
abc -liberty $lib -D [expr {round($::env(WR_PERIOD) * 1000.0)}] {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell {*}$::env(WR_TIEHI) -locell {*}$::env(WR_TIELO)
insbuf -buf {*}$::env(WR_BUF)
opt_clean -purge
check -assert
select -assert-none t:* t:wr33_* %d
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(WR_OUT)
