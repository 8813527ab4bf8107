* joulescale-datasheets voltage-transfer deck
* cell {{CELL}}: DC sweep of {{INPUT}} 0 .. VDD in VDD/{{NSTEPS}} steps, output {{OUTPUT}}, {{SIDE}}
* at every VDD and temperature below: V_M (Vin = Vout), peak |gain| and the output levels at both ends.
* Generated from decks/vtc.sp by VtcSweep; one ngspice session runs it all.

* Models and cell
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
{{SUBCKT}}

* Supplies
{{SUPPLIES}}

* Stimulus: the swept input, and the side inputs at their sensitising levels
Vin {{INPUT}} 0 0
{{SIDE_INPUTS}}

* Device under test
{{DUT}}

* Load: none (DC)

.control
setplot new
set resplot = $curplot
let pt_index = vector({{NPOINTS}})
let vdd_pt = vector({{NPOINTS}})
let temp_pt = vector({{NPOINTS}})
let vm = vector({{NPOINTS}})
let gain_pk = vector({{NPOINTS}})
let vout_lo_in = vector({{NPOINTS}})
let vout_hi_in = vector({{NPOINTS}})
let vin_last = vector({{NPOINTS}})
let p = 0
foreach vdd_v {{VDD_LIST}}
  foreach temp_v {{TEMP_LIST}}
    * Supplies and high side inputs follow VDD: alter changes the sources in
    * place, no reset (which would also revert temp and options) is needed
{{ALTER_SUPPLIES}}
    set temp=$temp_v
    option gmin=1e-15
    let stp = $vdd_v/{{NSTEPS}}
    set stp_s = "$&stp"
    dc vin 0 $vdd_v $stp_s
    set dcplot = $curplot
    * Measurements: pre-set so a failed meas cannot leave an old value
    let vm_here = 1e30
    meas dc vm_here when v({{OUTPUT}})=v({{INPUT}})
    let gain_here = vecmax(abs(deriv(v({{OUTPUT}}))))
    let npts = length(v({{OUTPUT}}))
    let lo_here = v({{OUTPUT}})[0]
    let hi_here = v({{OUTPUT}})[npts - 1]
    let last_here = v({{INPUT}})[npts - 1]
    setplot $resplot
    let pt_index[p] = p
    let vdd_pt[p] = $vdd_v
    let temp_pt[p] = $temp_v
    let vm[p] = {$dcplot}.vm_here
    let gain_pk[p] = {$dcplot}.gain_here
    let vout_lo_in[p] = {$dcplot}.lo_here
    let vout_hi_in[p] = {$dcplot}.hi_here
    let vin_last[p] = {$dcplot}.last_here
    destroy $dcplot
    let p = p + 1
  end
end

* Measurements out: one row per (VDD, temperature)
setplot $resplot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt_index vdd_pt temp_pt vm gain_pk vout_lo_in vout_hi_in vin_last
echo JOULESCALE_DECK_DONE
quit
.endc
.end
