# OpenSTA: report_power of the lab chain (issue 16 section 3) from our
# Liberty, with a set input activity on a virtual clock.  Filled by
# js::StaPower (src/verify/StaPower.cpp) and run with `sta -no_init -exit`;
# any Warning line fails the session.
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
create_clock -name vclk -period {{PERIOD}}
set_input_delay 0 -clock vclk [get_ports {{INPUT}}]
set_input_transition {{SLEW}} [get_ports {{INPUT}}]
set_load {{LOAD}} [get_ports {{OUTPUT}}]
set_power_activity -input -activity {{ACTIVITY}} -duty 0.5
report_power -digits 6
puts "JS_STA_DONE"
