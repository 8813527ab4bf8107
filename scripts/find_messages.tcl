#!/usr/bin/env tclsh
# Lists every numbered message in src/ (as OpenSTA's FindMessages does): a
# FlowError(N, ...), a CommandLine fail(N, ...) or a printed "JS-N ...".
# Prints the catalogue (docs/messages.md) on stdout; with -check, prints
# only the numbers used more than once and exits 1 if there are any.
#   tclsh scripts/find_messages.tcl > docs/messages.md
set root [file dirname [file dirname [file normalize [info script]]]]
set check [expr {[lsearch $argv -check] >= 0}]
# -root DIR: another tree (the test plants a duplicate in one)
if {[set i [lsearch $argv -root]] >= 0} { set root [file normalize [lindex $argv [expr {$i + 1}]]] }

proc sources {dir} {
  set out {}
  foreach f [lsort [glob -nocomplain -directory $dir *]] {
    if {[file isdirectory $f]} {
      lappend out {*}[sources $f]
    } elseif {[regexp {\.(cpp|h)$} $f]} {
      lappend out $f
    }
  }
  return $out
}

# The string literals of a call's text, joined: the message as a reader sees it.
proc literals {text} {
  set parts {}
  foreach {all lit} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $text] {
    if {$lit ne "command line"} { lappend parts $lit }
  }
  return [join $parts " … "]
}

set sites {}
foreach f [sources [file join $root src]] {
  set rel [string range $f [expr {[string length $root] + 1}] end]
  if {$rel in {src/util/Error.h src/util/CommandLine.h}} continue
  set fh [open $f]
  set text [read $fh]
  close $fh
  # Over the whole text, so a call that wraps before its number is found too.
  foreach {all code} [regexp -all -inline -indices {(?:FlowError\(\s*|\.fail\(\s*|"JS-)(\d+)} $text] {
    set from [lindex $all 0]
    set n [expr {[regexp -all "\n" [string range $text 0 $from]] + 1}]
    set call [string range $text $from [expr {$from + 400}]]
    set semi [string first ";" $call]
    if {$semi > 0} { set call [string range $call 0 $semi] }
    lappend sites [list [string range $text {*}$code] $rel $n [literals $call]]
  }
}
foreach s $sites { lappend byCode([lindex $s 0]) $s }

if {$check} {
  set dups 0
  foreach code [lsort -integer [array names byCode]] {
    if {[llength $byCode($code)] > 1} {
      incr dups
      foreach s $byCode($code) { puts "JS-$code used at [lindex $s 1]:[lindex $s 2]" }
    }
  }
  exit [expr {$dups > 0}]
}

puts "# Messages"
puts ""
puts "Every numbered message of joulescale, one number per message. Generated from the"
puts "source by `tclsh scripts/find_messages.tcl > docs/messages.md` (`make messages`); do not"
puts "edit by hand. JS-1 to JS-99 are command-line errors (exit 2); other errors exit 1; the"
puts "text shows the message's literal parts, `…` where a value is inserted."
puts ""
puts "| number | where | message |"
puts "|---|---|---|"
foreach code [lsort -integer [array names byCode]] {
  foreach s $byCode($code) {
    set msg [string map {| \\|} [lindex $s 3]]
    # The file, not the line: the catalogue changes when a message does, not when code moves.
    puts "| JS-$code | [lindex $s 1] | $msg |"
  }
}
