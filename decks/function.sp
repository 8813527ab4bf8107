* joulescale-datasheets function deck
* cell {{CELL}}: every ordered pair of input vectors (u then v), each held
* {{HOLD}} s; every output is read at the end of each v.  A level that
* depends on u reveals a state-holding output.

* Models and cell
.lib "{{MODEL_LIB}}" tt
.option scale=1e-6
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus
{{STIMULUS}}

* Device under test
{{DUT}}

* Load
{{LOADS}}

.control
set temp=25
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* Measurements
{{MEASURES}}
setplot new
set resplot = $curplot
let pair_index = vector({{NPAIRS}})
{{COLLECT}}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} {{RESULT_COLUMNS}}
echo JOULESCALE_DECK_DONE
quit
.endc
.end
