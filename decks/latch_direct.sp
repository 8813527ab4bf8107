* joulescale-datasheets direct latch check (one point: no loops, no alter)
* cell {{CELL}}, process section {{PROCESS}}, {{VDD}} V, {{TEMP}} C.
* {{CASE}}
* {{DATA}} moves {{D_FROM}} -> {{D_TO}} with its 50 % crossing {{OFFSET}} s {{WHERE}}
* the 50 % crossing of the closing edge of {{ENABLE}}; {{OUTPUT}} is read at the end.
* Generated from decks/latch_direct.sp by LatchDirect.

* Models and cell
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
.temp {{TEMP}}
{{SUBCKT}}

* Supplies (fixed)
{{SUPPLIES}}

* Stimulus: full 0-100 % ramps that give the Liberty slews
V_{{DATA}} {{DATA}} 0 PWL(0 {{D_V1}} {{T_DATA}} {{D_V1}} {{T_DATA_END}} {{D_V2}})
V_{{ENABLE}} {{ENABLE}} 0 PWL(0 {{EN_V1}} {{T_CLK}} {{EN_V1}} {{T_CLK_END}} {{EN_V2}})

* Device under test
{{DUT}}

* Load
Cload {{OUTPUT}} 0 {{LOAD}}

.control
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* a measurement that fails keeps 1e30
let qend = 1e30
meas tran qend FIND v({{OUTPUT}}) AT={{T_END}}
let qdelay = 1e30
meas tran qdelay TRIG v({{DATA}}) VAL={{VHALF}} {{D_EDGE}}=1 TD={{T_DATA}} TARG v({{OUTPUT}}) VAL={{VHALF}} {{Q_EDGE}}=1 TD={{T_DATA}}
let qmax = 1e30
meas tran qmax MAX v({{OUTPUT}}) FROM={{T_CLK}} TO={{TSTOP}}
let qmin = 1e30
meas tran qmin MIN v({{OUTPUT}}) FROM={{T_CLK}} TO={{TSTOP}}
setplot new
let r_index = vector(1)
let qend = {$tplot}.qend
let qdelay = {$tplot}.qdelay
let qmax = {$tplot}.qmax
let qmin = {$tplot}.qmin
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} r_index qend qdelay qmax qmin
echo JOULESCALE_DECK_DONE
quit
.endc
.end
