* joulescale-datasheets direct chain deck: one timed path, ONE edge per
* ngspice process, all cells at transistor level
* chain {{CHAIN}}
* input_net_transition {{SLEW}} s at {{INPUT}}, {{LOAD}} F on {{OUTPUT}},
* process section {{PROCESS}}, {{TEMP}} degC.  Written by DirectDeck from
* decks/direct_chain.sp.  No foreach, no alter.  Between stages there is
* no wire and no added capacitance: each net is loaded by the next cell's
* transistors only.

* Models and cells (netlist: {{NETLIST}})
{{MODEL_CARDS}}
.option scale=1e-6
.temp {{TEMP}}
{{SUBCKTS}}

* Supplies (side inputs are tied to these rails)
{{SUPPLIES}}

* Stimulus: one edge at {{T_EDGE}} s, full 0-100 % ramp {{RAMP}} s
{{STIMULUS}}

* Devices under test
{{INSTANCES}}

* Load
Cload {{OUTPUT}} 0 {{LOAD}}

.control
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* Measurements: arrival (50 %) at every stage output, either direction;
* pre-set so a failed meas leaves 1e30.
{{MEASURES}}
let trans_rise = 1e30
meas tran trans_rise TRIG v({{OUTPUT}}) VAL={{VLO}} RISE=1 TD={{T_OPEN}} TARG v({{OUTPUT}}) VAL={{VHI}} RISE=1 TD={{T_OPEN}}
let trans_fall = 1e30
meas tran trans_fall TRIG v({{OUTPUT}}) VAL={{VHI}} FALL=1 TD={{T_OPEN}} TARG v({{OUTPUT}}) VAL={{VLO}} FALL=1 TD={{T_OPEN}}
let v_before = 1e30
meas tran v_before FIND v({{OUTPUT}}) AT={{T_OPEN}}
let v_end = 1e30
meas tran v_end FIND v({{OUTPUT}}) AT={{T_LAST}}
let t_end = time[length(time)-1]
setplot new
let pt = vector(1)
{{COLLECT}}
let trans_rise = {$tplot}.trans_rise
let trans_fall = {$tplot}.trans_fall
let v_before = {$tplot}.v_before
let v_end = {$tplot}.v_end
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt {{COLUMNS}} trans_rise trans_fall v_before v_end t_end
echo JOULESCALE_DECK_DONE
quit
.endc
.end
