* joulescale-datasheets junction deck
* cell {{CELL}}: off-state currents (V_gs = 0, |V_ds| = {{VDS}} V) of its transistors twice, as the
* kit netlist gives them (w, l only) and with the layout's extracted ad/as/pd/ps, at every temperature below.
* Generated from decks/junction_iv.sp by JunctionDeck; one ngspice session runs it all.

* Models (w, l, pd, ps in um and ad, as in um^2: the kit netlists' .option scale=1e-6)
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6

* Supplies: drain bias magnitude; a PMOS sees the negative
Vd d 0 {{VDS}}
Edneg dneg 0 d 0 -1

* Devices under test: gate, source and body at 0; a 0 V source in drain and source reads each current
{{DEVICES}}

* Load: none (DC)

.control
setplot new
set resplot = $curplot
let pt_index = vector({{NTEMPS}})
let temp_pt = vector({{NTEMPS}})
{{RESULT_VECTORS}}
let p = 0
foreach temp_v {{TEMP_LIST}}
  set temp=$temp_v
  option gmin=1e-15
  op
  set opplot = $curplot
  setplot $resplot
  let pt_index[p] = p
  let temp_pt[p] = $temp_v
{{STORE}}
  destroy $opplot
  let p = p + 1
end
setplot $resplot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt_index temp_pt {{COLUMNS}}
echo JOULESCALE_DECK_DONE
quit
.endc
.end
