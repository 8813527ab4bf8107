    * --- leakage state {{STATE}}: when {{WHEN}}
    let q = iv*{{NTEMP}} + it
    set q_s = "$&q"
    set vdd_s = "$&vdd_now"
    let lwin = {{LEAK_WIN_FACTOR}}*max_delay + {{LEAK_WIN_MIN}}
    set lwin_s = "$&lwin"
    alterparam vdd=$vdd_v
    alterparam tramp={{LEAK_RAMP}}
    alterparam td={{TD}}
    alterparam thalf=$lwin_s
{{LEVELS}}
    reset
    set temp=$temp_v
    option gmin=1e-15
    let tstop = {{TD}} + 3*lwin
    let tstep = lwin/50
    let lfrom = {{TD}} + 2.5*lwin
    set tstop_s = "$&tstop"
    set tstep_s = "$&tstep"
    set lfrom_s = "$&lfrom"
    tran $tstep_s $tstop_s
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
