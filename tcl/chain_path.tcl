# OpenSTA: path delay through a chain of cells (Verilog netlist, no wire
# parasitics: each net is loaded by the Liberty pin capacitance of the next
# cell), for a rising and a falling edge at the input port.  Filled by
# js::StaDelay (src/verify/StaDelay.cpp) and run with `sta -no_init -exit`.
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{SLEW}} [get_ports {{INPUT}}]
set_load {{LOAD}} [get_ports {{OUTPUT}}]
puts "JS_PATH rise"
report_checks -unconstrained -rise_from [get_ports {{INPUT}}] -to [get_ports {{OUTPUT}}] -fields {slew cap} -digits 6
puts "JS_PATH fall"
report_checks -unconstrained -fall_from [get_ports {{INPUT}}] -to [get_ports {{OUTPUT}}] -fields {slew cap} -digits 6
puts "JS_STA_DONE"
