# Yosys: synthesise the gated-clock design (tests/cases/sdf/gated_clock.sv)
# onto a merged joulescale Liberty and write the gate-level netlist.
#   JS_LIBERTY=results/lab-nominal/joulescale_lab-nominal.lib JS_NETLIST=out.v yosys -c tcl/yosys_gated_clock.tcl
# JS_DESIGN / JS_TOP may name another design.  The lpflow cells are
# instantiated in the RTL and kept; the inferred latches go to the library's
# latch by dfflibmap, the rest of the logic to nand2_1 and the KAPWR
# inverter/buffer by abc (the isolation cells are power intent, not logic).
# Fails when a generic cell is left or a kept instance is missing.
yosys -import
set root [file dirname [file dirname [file normalize [info script]]]]
foreach v {JS_LIBERTY JS_NETLIST} {
  if {![info exists ::env($v)]} { error "$v is not set" }
}
set lib $::env(JS_LIBERTY)
set design [expr {[info exists ::env(JS_DESIGN)] ? $::env(JS_DESIGN) : "$root/tests/cases/sdf/gated_clock.sv"}]
set top [expr {[info exists ::env(JS_TOP)] ? $::env(JS_TOP) : "gated_clock"}]

read_liberty -lib $lib
read_slang $design --top $top
synth -flatten -top $top
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow_inputiso* -dont_use *lpflow_isobufsrc*
opt_clean -purge
# No constant drivers or undefined bits may reach the netlist.
setundef -zero
opt_clean -purge
stat -liberty $lib
select -assert-none {t:$_*}
select -assert-none {t:$*}
select -assert-count 5 t:*lpflow_inputisolatch_1
select -assert-min 1 t:*lpflow_clkbufkapwr_8
write_verilog -noattr -noexpr -nohex -nodec $::env(JS_NETLIST)
puts "yosys_gated_clock.tcl: $top mapped onto $lib -> $::env(JS_NETLIST)"
