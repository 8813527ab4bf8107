* joulescale-datasheets device sweep deck
* model {{MODEL}}, process section {{PROCESS}}: Id-Vgs of every size below at
* |Vds| = {{VDS_START}} .. {{VDS_STOP}} V (step {{VDS_STEP}} V), one nested DC sweep per temperature.
* Generated from decks/device_iv.sp by DeviceSweep; one ngspice session runs it all.

* Models (w and l below are in um: the kit netlists' .option scale=1e-6)
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6

* Supplies: drain bias magnitude vd; a PMOS sees -vd (source and body at 0)
Vd d 0 {{VDS_START}}
Edneg dneg 0 d 0 -1

* Stimulus: gate bias magnitude vg; a PMOS sees -vg
Vg g 0 0
Egneg gneg 0 g 0 -1

* Devices under test: a 0 V source in each drain and source reads the currents
{{DEVICES}}

* Load: none (DC)

.control
foreach temp_v {{TEMP_LIST}}
  * reset reverts temp and options: set them again every time
  reset
  set temp=$temp_v
  option gmin=1e-15
  dc vg 0 {{VGS_STOP}} {{VGS_STEP}} vd {{VDS_START}} {{VDS_STOP}} {{VDS_STEP}}
  set dcplot = $curplot
  * Measurements: currents as plain vectors, then copied into a plot whose
  * first vector (the index) is its scale
  let vgs = v(g)
  let vds = v(d)
{{CURRENTS}}
  let npts = length(vgs)
  setplot new
  set resplot = $curplot
  let pt_index = vector({$dcplot}.npts)
  let vgs = {$dcplot}.vgs
  let vds = {$dcplot}.vds
{{COPIES}}
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata {{RESULT_PREFIX}}{$temp_v}.txt pt_index vgs vds {{COLUMNS}}
  setplot $dcplot
  destroy $resplot
  destroy $dcplot
end
echo JOULESCALE_DECK_DONE
quit
.endc
.end
