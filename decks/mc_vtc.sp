* joulescale-datasheets Monte Carlo sample deck: V_M and the stage's V_T
* cell {{CELL}}: DC sweep of {{INPUT}} 0 .. VDD in VDD/{{NSTEPS}} steps, output {{OUTPUT}}, {{SIDE}}
* process section {{PROCESS}}, sample {{SAMPLE}}: the seed below fixes every agauss draw of this
* deck, so this file alone reproduces the sample (ngspice -b on it, with decks/spiceinit as .spiceinit).
* Generated from decks/mc_vtc.sp by McVtcDeck; one ngspice session per sample.

* Seed: read before the library is parsed (a `set rndseed` in .control would come too late)
.option seed={{SEED}}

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

* Devices alone, at the stage's sizes: the fingers in parallel as in the cell
* (grp), one finger (one) and a second NMOS finger (ntwin).  Gate and drain magnitudes vg, vd; a PMOS sees
* -vg, -vd with source and body at 0.  Each has its own mismatch draw.
Vdm dm 0 {{VDS_LOW}}
Edmn dmn 0 dm 0 -1
Vgm gm 0 0
Egmn gmn 0 gm 0 -1
{{DEVICES}}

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
foreach temp_v {{TEMP_LIST}}
  set temp=$temp_v
  option gmin=1e-15
  * Id-Vgs of the devices at |Vds| = {{VDS_LOW}} V (V_T by max-gm extrapolation)
  dc vgm 0 {{VGS_STOP}} {{VGS_STEP}}
  set dcplot = $curplot
  let vgs = v(gm)
{{CURRENTS}}
  let npts = length(vgs)
  setplot new
  set ivplot = $curplot
  let pt_index = vector({$dcplot}.npts)
  let vgs = {$dcplot}.vgs
{{COPIES}}
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata {{IV_PREFIX}}{$temp_v}.txt pt_index vgs {{IV_COLUMNS}}
  setplot $dcplot
  destroy $ivplot
  destroy $dcplot
  foreach vdd_v {{VDD_LIST}}
    * Supplies and high side inputs follow VDD (alter: no reset, temp stays)
{{ALTER_SUPPLIES}}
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

* Measurements out: one row per (temperature, VDD)
setplot $resplot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt_index vdd_pt temp_pt vm gain_pk vout_lo_in vout_hi_in vin_last
echo JOULESCALE_DECK_DONE
quit
.endc
.end
