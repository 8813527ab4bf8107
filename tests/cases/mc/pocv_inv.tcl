# OcvSigmaWriterTest: one inverter from the POCV library in the mode given
# by JS_POCV_MODE (scalar, or normal at quantile 3).  The mode is set before
# any timing: OpenSTA 3.1 crashes when it changes after a report.
set sta_pocv_mode $::env(JS_POCV_MODE)
if {$::env(JS_POCV_MODE) ne "scalar"} { set sta_pocv_quantile 3 }
read_liberty $::env(JS_POCV_LIB)
read_verilog $::env(JS_POCV_VERILOG)
link_design top
set_cmd_units -time ns -capacitance pF
set_input_transition 0.01 [get_ports a]
set_load 0.001 [get_ports y]
report_checks -unconstrained -rise_from [get_ports a] -to [get_ports y] -digits 6
