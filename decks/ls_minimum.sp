* joulescale-datasheets: lowest input-rail voltage at which a level shifter switches
* cell {{CELL}}, process section {{PROCESS}}, VPWR {{VDD}} V, input rail {{RAIL}}
* Generated from decks/ls_minimum.sp by LevelShifterMinimum.  Per temperature,
* a bisection on the input rail: the input swings 0 -> rail -> 0 (ramp {{RAMP}} s,
* each level held {{WINDOW}} s); a probe passes when the output is within
* {{SWING_TOLERANCE}} x VPWR of its rail before the first edge, before the
* second and at the end.

.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

V_{{INPUT}} {{INPUT}} 0 PULSE(0 {{VDD}} {{WINDOW}} {{RAMP}} {{RAMP}} {{WINDOW}} 1)
{{DUT}}
Cload {{OUTPUT}} 0 {{LOAD}}

.control
option gmin=1e-15
setplot new
set resplot = $curplot
let temp_c = vector({{NTEMP}})
let rail_min = vector({{NTEMP}})
let top_ok = vector({{NTEMP}})
let it = 0
foreach temp_v {{TEMP_LIST}}
  set temp=$temp_v
  let temp_c[it] = $temp_v
  let lo = {{V_LOW}}
  let hi = {{VDD}}
  * probe 0 is the rail at VPWR itself: the shifter must work there
  let k = -1
  let top_pass = 0
  while k < {{STEPS}}
    if k < 0
      let mid = hi
    else
      let mid = (lo + hi)/2
    end
    set mid_s = "$&mid"
    alter V_{{RAIL}} dc=$mid_s
    alter @V_{{INPUT}}[pulse] = [ 0 $mid_s {{WINDOW}} {{RAMP}} {{RAMP}} {{WINDOW}} 1 ]
    tran {{TSTEP}} {{TSTOP}}
    set tplot = $curplot
    meas tran x_low0 FIND v({{OUTPUT}}) AT={{T_CHECK0}}
    meas tran x_high FIND v({{OUTPUT}}) AT={{T_CHECK1}}
    meas tran x_low1 FIND v({{OUTPUT}}) AT={{T_CHECK2}}
    * the bisection's vectors live in the result plot; the transient's is read by name
    setplot $resplot
    let probe_ok = 1
    let e0 = {$tplot}.x_low0
    let e1 = {{VDD}} - {$tplot}.x_high
    let e2 = {$tplot}.x_low1
    if e0 > {{SWING_TOLERANCE}}*{{VDD}}
      let probe_ok = 0
    end
    if e1 > {{SWING_TOLERANCE}}*{{VDD}}
      let probe_ok = 0
    end
    if e2 > {{SWING_TOLERANCE}}*{{VDD}}
      let probe_ok = 0
    end
    destroy $tplot
    if k < 0
      let top_pass = probe_ok
      if probe_ok = 0
        let k = {{STEPS}}
      end
    else
      if probe_ok = 1
        let hi = mid
      else
        let lo = mid
      end
    end
    let k = k + 1
  end
  let top_ok[it] = top_pass
  let rail_min[it] = hi
  let it = it + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} temp_c rail_min top_ok
echo JOULESCALE_DECK_DONE
quit
.endc
.end
