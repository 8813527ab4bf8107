      * --- internal energy of input {{PIN}} while no output changes (when {{WHEN}}):
      * a short transient of its own per slew; window from the ramp and the
      * slowest delay of this slew row.
      alter cload c={{LOAD}}
      let win = 4*$tramp_v + 2*max_delay + 50e-12
      let dec = 10^(floor(log10(win)) - 1)
      let win = ceil(win/dec)*dec
      let tdv = win/10
{{STIMULUS}}
      let tstop = tdv + 3*win
      let tstep = $tramp_v/20
      if tstep > win/400
        let tstep = win/400
      end
      set tstop_s = "$&tstop"
      set tstep_s = "$&tstep"
      let c0 = 0.05*win
      let c1 = 1.099*win
      let c2 = 2.099*win
      let c3 = 3.099*win
      set c0_s = "$&c0"
      set c1_s = "$&c1"
      set c2_s = "$&c2"
      set c3_s = "$&c3"
      let q = (iv*{{NTEMP}} + it)*{{NSLEW}} + is
      set q_s = "$&q"
      tran $tstep_s $tstop_s
      rusage trantime
      set tplot = $curplot
{{MEASURES}}
      * checks in the loop's plot (vdd_now lives there), results in the power plot
      setplot $resplot
      let swing_ok = 1
{{SWING_CHECKS}}
      let meas_ok = 1
{{MEAS_CHECKS}}
      let pw_code = 2
      if meas_ok = 1
        let pw_code = 0
      end
      if swing_ok = 0
        let pw_code = 1
      end
      setplot $pwplot
      let pw_index[$q_s] = $q_s
      let pwstatus__{{PROBE}}[$q_s] = {$resplot}.pw_code
      * a value with a status other than 0 is never read
{{STORE}}
      destroy $tplot
      setplot $resplot
