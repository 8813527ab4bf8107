* joulescale-datasheets input-pin internal power playback: ONE pulse per ngspice process
* cell {{CELL}}, input {{PIN}} while {{WHEN}} holds: no output may move
* input_net_transition {{SLEW}} s, process section {{PROCESS}}, {{TEMP}} degC.
* Written by PowerPlayback from decks/power_direct_input.sp: fixed cards, no
* loop, nothing shared with the characterisation session (decks/timing.sp,
* decks/power_input.sp).

.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
.temp {{TEMP}}
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus: {{SETUP_NOTE}}; {{PIN}} rises at {{T_RISE}} s and falls at {{T_FALL}} s, full ramp {{RAMP}} s
{{STIMULUS}}

{{DUT}}

.control
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* Charge each supply delivers over each edge's window, and its static current
* before the edge and at the end of the window.
{{CHARGE_MEASURES}}
* Each output before the rise, between the edges and at the end, and its
* extremes over both windows.
{{LEVEL_MEASURES}}
setplot new
let pt = vector(1)
{{COPY_LINES}}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt {{COLUMNS}}
echo JOULESCALE_DECK_DONE
quit
.endc
.end
