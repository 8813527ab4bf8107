# OpenSTA reads our SDF onto the gate-level netlist (any Warning or Error
# fails the session, js::StaSession), lists what it left unannotated, and
# reports the annotated path from the clock {{CLOCK}} (propagated through
# the clock gating) to the output port {{TO}} for a rising and a falling
# output.  Filled by js::SdfCheck (src/verify/SdfCheck.cpp).
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
read_sdf {{SDF}}
report_annotated_delay -report_unannotated
report_annotated_check -report_unannotated -setup -hold -width
create_clock -name {{CLOCK}} -period 20 [get_ports {{CLOCK}}]
set_propagated_clock [all_clocks]
puts "JS_PATH rise"
report_checks -unconstrained -rise_to [get_ports {{TO}}] -fields {slew cap} -digits 6 -format full_clock_expanded
puts "JS_PATH fall"
report_checks -unconstrained -fall_to [get_ports {{TO}}] -fields {slew cap} -digits 6 -format full_clock_expanded
puts "JS_STA_DONE"
