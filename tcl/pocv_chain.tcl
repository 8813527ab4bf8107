# OpenSTA with POCV: the chain's path delay from a Liberty file that carries
# ocv_sigma_* tables, in one mode per session: sta_pocv_mode scalar (the
# means) or normal at a quantile (mean + quantile sigma).  The mode is set
# before any timing is computed: OpenSTA 3.1 crashes when sta_pocv_mode
# changes after a report in the same session.  OpenSTA 3.1 replaced the older
# sta_pocv_enabled switch by sta_pocv_mode.
# Filled by McPocvPart (src/app/McPocvPart.cpp), run with `sta -no_init -exit`.
set sta_pocv_mode {{MODE}}
if {"{{MODE}}" ne "scalar"} { set sta_pocv_quantile {{QUANTILE}} }
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{SLEW}} [get_ports {{INPUT}}]
set_load {{LOAD}} [get_ports {{OUTPUT}}]
puts "JS_POCV [set sta_pocv_mode] {{QUANTILE}}"
puts "JS_PATH rise"
report_checks -unconstrained -rise_from [get_ports {{INPUT}}] -to [get_ports {{OUTPUT}}] -fields {slew cap} -digits 6
puts "JS_PATH fall"
report_checks -unconstrained -fall_from [get_ports {{INPUT}}] -to [get_ports {{OUTPUT}}] -fields {slew cap} -digits 6
puts "JS_STA_DONE"
