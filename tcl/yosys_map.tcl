# Yosys check of a merged joulescale Liberty: read it as a cell library and
# map a small design with abc onto it.
#   JS_LIBERTY=results/lab-nominal/joulescale_lab-nominal.lib yosys -c tcl/yosys_map.tcl
# JS_DESIGN (default tests/cases/liberty/yosys/small.v, top "small") may name
# another design.  Fails (non-zero exit) if a generic gate is left unmapped.
yosys -import
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(JS_LIBERTY)]} { error "JS_LIBERTY is not set" }
set lib $::env(JS_LIBERTY)
set design [expr {[info exists ::env(JS_DESIGN)] ? $::env(JS_DESIGN) : "$root/tests/cases/liberty/yosys/small.v"}]
set top [expr {[info exists ::env(JS_TOP)] ? $::env(JS_TOP) : "small"}]

read_liberty -lib $lib
read_verilog $design
synth -flatten -top $top
# The isolation cells (and the isolation latch) are power intent, not logic:
# abc must not use them as AND/OR gates.  The KAPWR clock buffer and
# inverter stay usable: abc needs an inverter besides nand2_1 (a library
# with one cell class is refused).  Level shifters are power intent too (two
# supply domains): not buffers for abc.
abc -liberty $lib -dont_use *lpflow_inputiso* -dont_use *lpflow_isobufsrc* -dont_use *lpflow_lsbuf*
opt_clean
stat -liberty $lib
# Every gate must now be a library cell.
select -assert-none {t:$_*}
select -assert-min 1 t:sky130_fd_sc_hd__*
select -assert-none t:*lpflow_inputiso* t:*lpflow_isobufsrc* t:*lpflow_lsbuf*
puts "yosys_map.tcl: mapped $top onto $lib"
