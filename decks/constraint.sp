* joulescale-datasheets constraint deck
* cell {{CELL}}, process section {{PROCESS}}: setup and hold of {{DATA}} to the
* closing edge of {{ENABLE}}, and the shortest {{ENABLE}} pulse that passes
* {{DATA}} to {{OUTPUT}}, each found by bisection inside this one session.
* Generated from decks/constraint.sp by ConstraintDeck.

* Models and cell
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus: PULSE sources, set with alter before every transient
V_{{DATA}} {{DATA}} 0 PULSE(0 0 0 1p 1p 1n 2n)
* The enable is two sources in series: the second adds the closing ramp of
* a narrow pulse, so a pulse shorter than its ramps is a trapezoid that never
* reaches the rail, as a real driver would give.
V_{{ENABLE}} {{ENABLE}} en_second PULSE(0 0 0 1p 1p 1n 2n)
V_{{ENABLE}}_second en_second 0 PULSE(0 0 0 1p 1p 1n 2n)

* Device under test
{{DUT}}

* Load
Cload {{OUTPUT}} 0 {{LOAD}}

.control
option gmin=1e-15
* Pulse widths are indexed by (vdd, temp, related slew); the first vector is the scale.
setplot new
set mpwplot = $curplot
let w_index = vector({{NWIDTH}})
let min_pulse_width = vector({{NWIDTH}})*0
let status__min_pulse_width = vector({{NWIDTH}})*0 - 1
setplot new
set resplot = $curplot
let c_index = vector({{NPOINTS}})
{{RESULT_VECTORS}}
let iv = 0
foreach vdd_v {{VDD_LIST}}
{{SUPPLY_ALTERS}}
  let it = 0
  foreach temp_v {{TEMP_LIST}}
    set temp=$temp_v
    let vdd_now = $vdd_v
    let vhalf = 0.5*vdd_now
    set vhalf_s = "$&vhalf"
    let ir = 0
    foreach trc_v {{RELATED_RAMPS}}
      let ic = 0
      foreach trd_v {{CONSTRAINED_RAMPS}}
        let p = ((iv*{{NTEMP}} + it)*{{NRELATED}} + ir)*{{NCONSTRAINED}} + ic
        let c_index[p] = p
{{BISECTIONS}}
        let ic = ic + 1
      end
{{PULSE_WIDTH}}
      let ir = ir + 1
      * Progress: one line per finished related-pin slew row
      echo JS_PROGRESS constraint_row $&iv $&it $&ir
    end
    let it = it + 1
  end
  let iv = iv + 1
end

* Measurements out
setplot $resplot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} {{RESULT_COLUMNS}}
setplot $mpwplot
wrdata {{WIDTH_FILE}} w_index min_pulse_width status__min_pulse_width
echo JOULESCALE_DECK_DONE
quit
.endc
.end
