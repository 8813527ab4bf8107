# OpenSTA zero-warning check of written Liberty files.
#   JS_LIBERTY_FILES="a.lib b.lib" sta -no_init -exit tcl/read_liberty.tcl
# Without JS_LIBERTY_FILES it reads results/*/*.lib, or samples/*.lib when
# there are no results (a sample is a copy of a result: same library name,
# and sta warns when a library is read twice in one session).
# sta's exit code does not change on warnings, so the report is captured
# with log_begin/log_end and any "Warning" or "Error" fails the check.
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(JS_LIBERTY_FILES)] && [string trim $::env(JS_LIBERTY_FILES)] ne ""} {
  set files $::env(JS_LIBERTY_FILES)
} else {
  set files [glob -nocomplain $root/results/*/*.lib]
  if {[llength $files] == 0} { set files [glob -nocomplain $root/samples/*.lib] }
}
if {[llength $files] == 0} {
  puts "read_liberty.tcl: Error: no Liberty files to read"
  exit 1
}
set log [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
           "js_read_liberty_[pid].log"]
set failed 0
log_begin $log
foreach f $files {
  if {[catch {read_liberty $f} msg]} {
    puts "Error: read_liberty $f: $msg"
    set failed 1
  }
}
log_end
set fh [open $log r]
set text [read $fh]
close $fh
file delete $log
set warnings [regexp -all -line {^.*Warning.*$} $text]
set errors [regexp -all -line {^.*Error.*$} $text]
puts "read_liberty.tcl: [llength $files] files, $warnings warnings, $errors errors"
if {$failed || $warnings || $errors} { exit 1 }
exit 0
