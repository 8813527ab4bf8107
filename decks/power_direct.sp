* joulescale-datasheets internal power playback: ONE transition per ngspice process
* cell {{CELL}}, arc {{ARC}}
* input_net_transition {{SLEW}} s, total_output_net_capacitance {{LOAD}} F,
* process section {{PROCESS}}, {{TEMP}} degC.  Written by PowerPlayback from
* decks/power_direct.sp: fixed cards, no loop, nothing shared with the
* characterisation session (decks/timing.sp).

.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
.temp {{TEMP}}
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus: the measured edge of {{RELATED}} starts at {{T_EDGE}} s, full ramp {{RAMP}} s
{{STIMULUS}}

{{DUT}}

Cload {{OUTPUT}} 0 {{LOAD}}

.control
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* Charge each supply delivers from {{T_FROM}} s to {{T_TO}} s, and its static
* current before the edge and at the end of the window.
{{CHARGE_MEASURES}}
let v_before = 1e30
meas tran v_before FIND v({{OUTPUT}}) AT={{T_FROM}}
let v_end = 1e30
meas tran v_end FIND v({{OUTPUT}}) AT={{T_TO}}
let t_end = time[length(time)-1]
setplot new
let pt = vector(1)
{{COPY_LINES}}
let v_before = {$tplot}.v_before
let v_end = {$tplot}.v_end
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt {{COLUMNS}} v_before v_end t_end
echo JOULESCALE_DECK_DONE
quit
.endc
.end
