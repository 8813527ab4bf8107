# OpenSTA: the ring oscillator's loop delay from our Liberty.  The ring is
# opened at the NAND's loop input A: port {{INPUT}} drives u0/A, the last
# inverter drives port {{OUTPUT}} and a copy of the NAND's A pin (uload), so
# every net carries the load it has in the closed ring (no wire).  The
# input transition at {{INPUT}} is the ring's own output transition of the
# previous pass (js::RingOscillator iterates until it repeats).  Filled by
# js::RingOscillator (src/verify/RingOscillator.cpp), run with `sta -no_init -exit`;
# READ_LIBERTY is one read_liberty line per Liberty file (merged or per cell).
{{READ_LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
set_input_transition -rise {{SLEW_RISE}} [get_ports {{INPUT}}]
set_input_transition -fall {{SLEW_FALL}} [get_ports {{INPUT}}]
puts "JS_PATH rise"
report_checks -unconstrained -rise_from [get_ports {{INPUT}}] -to [get_ports {{OUTPUT}}] -fields {slew cap} -digits 6
puts "JS_PATH fall"
report_checks -unconstrained -fall_from [get_ports {{INPUT}}] -to [get_ports {{OUTPUT}}] -fields {slew cap} -digits 6
puts "JS_STA_DONE"
