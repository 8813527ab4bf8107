* joulescale-datasheets direct reference deck: ONE point per ngspice process
* cell {{CELL}}, arc {{ARC}}
* input_net_transition {{SLEW}} s, total_output_net_capacitance {{LOAD}} F,
* process section {{PROCESS}}, {{TEMP}} degC.  Written by DirectDeck from
* decks/direct_point.sp.  No foreach, no alter: temperature, supplies, the
* input ramps and the load are fixed cards, so nothing here shares the
* characterisation loop (decks/timing.sp).

* Models and cell (netlist: {{NETLIST}})
{{MODEL_CARDS}}
.option scale=1e-6
.temp {{TEMP}}
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus: the measured edge of {{RELATED}} starts at {{T_EDGE}} s; its full
* 0-100 % ramp is {{RAMP}} s (20-80 % = input_net_transition).
{{STIMULUS}}

* Device under test
{{DUT}}

* Load
Cload {{OUTPUT}} 0 {{LOAD}}

.control
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* Measurements: pre-set so a failed meas leaves 1e30, never a number.
* The output edge is not assumed: CROSS=1 takes either direction and the
* reader decides rise or fall from the levels before and after.
let delay = 1e30
meas tran delay TRIG v({{RELATED}}) VAL={{VIN_TH}} {{IN_EDGE}}=1 TD={{T_OPEN}} TARG v({{OUTPUT}}) VAL={{VOUT_TH}} CROSS=1 TD={{T_OPEN}}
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
let delay = {$tplot}.delay
let trans_rise = {$tplot}.trans_rise
let trans_fall = {$tplot}.trans_fall
let v_before = {$tplot}.v_before
let v_end = {$tplot}.v_end
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt delay trans_rise trans_fall v_before v_end t_end
echo JOULESCALE_DECK_DONE
quit
.endc
.end
