* joulescale-datasheets timing deck
* cell {{CELL}}, process section {{PROCESS}}
* Generated from decks/timing.sp by DeckWriter; one ngspice session runs it all.

* Models and cell
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus: one PULSE source per input, set with alter before every
* transient (edges at td + k*window; the full 0-100 % ramp is tramp).
{{STIMULUS}}

* Device under test
{{DUT}}

* Load
Cload {{OUTPUT}} 0 1f

.control
* Results live in their own plot; each transient's plot is destroyed after use.
* The first vector of a plot is its scale, so the index vectors come first.
setplot new
set lkplot = $curplot
let lk_index = vector({{NLEAK}})
{{LEAKAGE_VECTORS}}
setplot new
set capplot = $curplot
let cap_index = vector({{NCAP}})
{{CAPACITANCE_VECTORS}}
* --- internal power of input pins (PowerProcedure): a plot and file of its own
setplot new
set pwplot = $curplot
let pw_index = vector({{NPOWER}})
{{INPUT_POWER_VECTORS}}
* --- end of internal power vectors
setplot new
set resplot = $curplot
let pt_index = vector({{NPOINTS}})
let npts = {{NPOINTS}}
{{RESULT_VECTORS}}
option gmin=1e-15
let iv = 0
foreach vdd_v {{VDD_LIST}}
{{SUPPLY_ALTERS}}
  let it = 0
  foreach temp_v {{TEMP_LIST}}
    set temp=$temp_v
    let vdd_now = $vdd_v
    let max_delay = 0
    let is = 0
    foreach tramp_v {{RAMP_LIST}}
{{TRANSIENT_BLOCKS}}
{{CAPACITANCE_BLOCKS}}
{{INPUT_POWER_BLOCKS}}
      let is = is + 1
      * Progress: one line per finished slew row, read by the runner as ngspice runs
      echo JS_PROGRESS slew_row $&iv $&it $&is
    end
{{LEAKAGE_BLOCKS}}
    let it = it + 1
  end
  let iv = iv + 1
{{RAIL_LOOP_ENDS}}end

* Measurements out: one column per measurement vector, one row per point.
setplot $resplot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} {{RESULT_COLUMNS}}
setplot $lkplot
wrdata {{LEAKAGE_FILE}} {{LEAKAGE_COLUMNS}}
setplot $capplot
wrdata {{CAPACITANCE_FILE}} {{CAPACITANCE_COLUMNS}}
* internal power of input pins
setplot $pwplot
wrdata {{INPUT_POWER_FILE}} {{INPUT_POWER_COLUMNS}}
echo JOULESCALE_DECK_DONE
quit
.endc
.end
