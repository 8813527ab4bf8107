# OpenSTA setup/hold/min_pulse_width checks of the isolation latch with our Liberty.
#   JS_LIBERTY=cell.lib [JS_LATCH_DESIGN=latch_path.v] sta -no_init -no_splash -exit tcl/latch_checks.tcl
# The design (tests/cases/latch/latch_path.v) is din -> latch D, sleep_b ->
# SLEEP_B (the latch enable, a clock here), Q -> dout.  Slews are set to the
# middle of the constraint grid (0.5 ns) so the reported library times are
# table points.  The whole session is logged; any "Warning" or "Error" fails.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(JS_LIBERTY)] || [string trim $::env(JS_LIBERTY)] eq ""} {
  puts "latch_checks.tcl: Error: set JS_LIBERTY to the latch's Liberty file"
  exit 1
}
set design $root/tests/cases/latch/latch_path.v
if {[info exists ::env(JS_LATCH_DESIGN)] && $::env(JS_LATCH_DESIGN) ne ""} { set design $::env(JS_LATCH_DESIGN) }
set log [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "js_latch_checks_[pid].log"]
set failed 0
log_begin $log
if {[catch {
  read_liberty $::env(JS_LIBERTY)
  read_verilog $design
  link_design latch_path
  create_clock -name sleep -period 10 [get_ports sleep_b]
  set_clock_transition 0.5 [get_clocks sleep]
  set_input_transition 0.5 [get_ports din]
  set_input_delay 4.5 -clock sleep [get_ports din]
  set_output_delay 1 -clock sleep [get_ports dout]
  foreach edge {rise fall} {
    report_checks -${edge}_to u_latch/D -path_delay max -digits 5
    report_checks -${edge}_to u_latch/D -path_delay min -digits 5
  }
  report_check_types -min_pulse_width -verbose -digits 5
} msg]} {
  puts "Error: $msg"
  set failed 1
}
log_end
set fh [open $log r]
set text [read $fh]
close $fh
file delete $log
puts $text
set warnings [regexp -all -line {^.*Warning.*$} $text]
set errors [regexp -all -line {^.*Error.*$} $text]
# Library times in report order: setup rise, hold rise, setup fall, hold fall.
# A latch's setup shows in its time borrowing table, as the negated margin.
set setup [regexp -all -inline -line {^library setup time\s+(\S+)} $text]
set hold [regexp -all -inline -line {^\s*(\S+)\s+\S+\s+library hold time} $text]
set mpw [regexp -all -inline -line {^\s*(\S+)\s+required pulse width \(high\)} $text]
if {[llength $setup] != 4 || [llength $hold] != 4 || [llength $mpw] != 2} {
  puts "latch_checks.tcl: Error: expected 2 setup, 2 hold and 1 pulse width checks"
  set failed 1
} else {
  puts "latch_checks.tcl: setup_borrow_margin rise [lindex $setup 1] fall [lindex $setup 3]\
hold rise [lindex $hold 1] fall [lindex $hold 3] min_pulse_width [lindex $mpw 1]"
}
puts "latch_checks.tcl: $warnings warnings, $errors errors"
if {$failed || $warnings || $errors} { exit 1 }
exit 0
