* joulescale-datasheets leakage playback: ONE state per ngspice process
* cell {{CELL}}, state {{WHEN}}, process section {{PROCESS}}, {{TEMP}} degC.
* Written by PowerPlayback from decks/leakage_direct.sp: fixed cards, no
* loop, nothing shared with the characterisation session
* (decks/leakage_state.sp).

.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
.temp {{TEMP}}
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus: {{SETUP_NOTE}}; the state holds from {{T_HOLD}} s
{{STIMULUS}}

{{DUT}}

.control
* Static currents of pA: the error control's current and relative tolerances
* far below them, else the steps follow their own error and not the nodes.
option gmin=1e-15 abstol=1e-16 reltol=1e-5
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* Mean current of each supply over the two last fifths of the hold, and each output there.
{{CURRENT_MEASURES}}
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
