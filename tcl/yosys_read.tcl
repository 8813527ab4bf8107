# Yosys check of a Liberty that holds no general logic gate besides the
# power-intent cells (the lpflow family alone: isolation cells, level
# shifters, KAPWR buffers/inverters, decaps, bleeder), which abc cannot map
# onto (tcl/yosys_map.tcl needs more than two usable cell classes): Yosys
# reads it as a cell library and every cell group becomes a module.
#   JS_LIBERTY=results/lab-nominal/joulescale_lab-nominal.lib yosys -c tcl/yosys_read.tcl
yosys -import
if {![info exists ::env(JS_LIBERTY)]} { error "JS_LIBERTY is not set" }
set lib $::env(JS_LIBERTY)
set fh [open $lib r]
set text [read $fh]
close $fh
set cells [regexp -all -inline {\n  cell \("([^"]+)"\)} $text]
set n [expr {[llength $cells] / 2}]
if {$n == 0} { error "yosys_read.tcl: no cell groups in $lib" }
read_liberty -lib $lib
select -assert-mod-count $n =A:blackbox
foreach {all name} $cells { select -assert-mod-count 1 =$name }
puts "yosys_read.tcl: $n cells of $lib read"
