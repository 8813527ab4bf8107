* joulescale-datasheets direct voltage-transfer deck (no loops)
* cell {{CELL}}: one DC sweep of {{INPUT}} 0 .. {{VDD}} V in {{STEP}} V steps at {{TEMP}} C,
* output {{OUTPUT}}, {{SIDE}}.  The whole curve is written; V_M is found by the reader.

* Models and cell
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus
Vin {{INPUT}} 0 0
{{SIDE_INPUTS}}

* Device under test
{{DUT}}

* Load: none (DC)

.control
set temp={{TEMP}}
option gmin=1e-15
dc vin 0 {{VDD}} {{STEP}}
set dcplot = $curplot
* Measurements: the curve itself
let vin_c = v({{INPUT}})
let vout_c = v({{OUTPUT}})
let npts = length(vin_c)
setplot new
let pt_index = vector({$dcplot}.npts)
let vin = {$dcplot}.vin_c
let vout = {$dcplot}.vout_c
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt_index vin vout
echo JOULESCALE_DECK_DONE
quit
.endc
.end
