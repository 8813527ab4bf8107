* --- configuration {{K}}: {{MODE}}, VDD {{VDD}} V (MC_PR_SWITCH={{PR}}, MC_MM_SWITCH={{MM}})
{{SWITCH}}
set temp={{TEMP}}
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}}
set tplot = $curplot
* Measurements: pre-set so a failed meas leaves 1e30, never a number
{{MEASURES}}
let t_end = time[length(time)-1]
setplot new
set cplot = $curplot
let pt = vector(1)
{{COLLECT}}
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{RESULT_FILE}} pt {{COLUMNS}} t_end
setplot $tplot
destroy $cplot
destroy $tplot
