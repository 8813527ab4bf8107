# OpenSTA: delay and output slew of one cell's arcs, as OpenSTA computes them
# from a Liberty file, at given (input slew, load) points.  Filled by
# js::StaDelay (src/verify/StaDelay.cpp) and run with `sta -no_init -exit`.
# The design is the one cell with every signal pin on a port and no wire:
# the related pin sees exactly the port's input transition and the output
# net exactly the port load.  One line per point is printed before its
# report_dcalc so the reader can tell the reports apart.
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF

proc js_point {index related output slew load} {
  set_input_transition $slew [get_ports $related]
  set_load $load [get_ports $output]
  puts "JS_POINT $index"
  report_dcalc -from u/$related -to u/$output -digits 6
}

{{POINT_CALLS}}
puts "JS_STA_DONE"
