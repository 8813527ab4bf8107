    * --- leakage state {{STATE}}: when {{WHEN}}
    let q = iv*{{NTEMP}} + it
    set q_s = "$&q"
    set vdd_s = "$&vdd_now"
    let win = {{LEAK_WIN_FACTOR}}*max_delay + {{LEAK_WIN_MIN}}
    let dec = 10^(floor(log10(win)) - 1)
    let win = ceil(win/dec)*dec
    let tdv = win/10
    set tramp_v = {{LEAK_RAMP}}
{{STIMULUS}}
    let tstop = tdv + 3*win
    let tstep = win/50
    let lfrom = tdv + 2.5*win
    set tstop_s = "$&tstop"
    set tstep_s = "$&tstep"
    set lfrom_s = "$&lfrom"
    tran $tstep_s $tstop_s
    rusage trantime
    set tplot = $curplot
{{CURRENT_MEASURES}}
    setplot $lkplot
    let lk_index[$q_s] = $q_s
    let meas_ok = 1
{{MEAS_CHECKS}}
    if meas_ok = 1
      let {{STATE}}[$q_s] = -({{POWER_SUM}})
      let lkstatus__{{STATE}}[$q_s] = 0
    else
      let lkstatus__{{STATE}}[$q_s] = 2
    end
    destroy $tplot
    setplot $resplot
