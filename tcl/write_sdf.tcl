# OpenSTA's own SDF for a gate-level netlist on our Liberty, the reference
# our SDF writer (src/sdf/SdfWriter) is compared with: no wire load, input
# ports at the same transition and output ports at the same load as
# `joulescale sdf --input-slew/--output-load`.  Filled by the SDF checks
# (js::SdfCheck, src/verify/SdfCheck.cpp), run with `sta -no_init -exit`.
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{INPUT_SLEW}} [all_inputs]
set_load {{OUTPUT_LOAD}} [all_outputs]
write_sdf -digits 6 -no_timestamp {{SDF}}
puts "JS_STA_DONE"
