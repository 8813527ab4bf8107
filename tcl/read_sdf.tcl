# OpenSTA reads our SDF onto the gate-level netlist (any Warning or Error
# fails the session, js::StaSession) and reports the annotated path
# {{FROM}} -> {{TO}} for a rising and a falling edge at {{FROM}}.
# Filled by the SDF checks (tests/unit/sdf, `joulescale sdf-check`).
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
read_sdf {{SDF}}
report_annotated_delay -list_not_annotated
report_annotated_check -list_not_annotated -setup -hold -width
puts "JS_PATH rise"
report_checks -unconstrained -rise_from [get_ports {{FROM}}] -to [get_ports {{TO}}] -fields {slew cap} -digits 6
puts "JS_PATH fall"
report_checks -unconstrained -fall_from [get_ports {{FROM}}] -to [get_ports {{TO}}] -fields {slew cap} -digits 6
puts "JS_STA_DONE"
