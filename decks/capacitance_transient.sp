      * --- input capacitance of {{PIN}}: charge drawn from its source over each
      * ramp, divided by VDD (side inputs: {{SIDES}}).  A short transient of
      * its own, so the window and the time step follow the ramp, not the delay.
      alter cload c={{LOAD}}
      let win = 4*$tramp_v + 50e-12
      let dec = 10^(floor(log10(win)) - 1)
      let win = ceil(win/dec)*dec
      let tdv = win/10
{{STIMULUS}}
      let tstop = tdv + 2*win
      let tstep = $tramp_v/20
      let r1 = tdv + $tramp_v
      let r2 = tdv + win + $tramp_v
      let e1 = tdv
      let e2 = tdv + win
      set tstop_s = "$&tstop"
      set tstep_s = "$&tstep"
      set e1_s = "$&e1"
      set e2_s = "$&e2"
      set r1_s = "$&r1"
      set r2_s = "$&r2"
      let q = (iv*{{NTEMP}} + it)*{{NSLEW}} + is
      set q_s = "$&q"
      tran $tstep_s $tstop_s
      rusage trantime
      set tplot = $curplot
      let rise_capacitance__{{PIN}} = 1e30
      meas tran rise_capacitance__{{PIN}} INTEG i(V_{{PIN}}) FROM=$e1_s TO=$r1_s
      let fall_capacitance__{{PIN}} = 1e30
      meas tran fall_capacitance__{{PIN}} INTEG i(V_{{PIN}}) FROM=$e2_s TO=$r2_s
      setplot $capplot
      let cap_index[$q_s] = $q_s
      let meas_ok = 1
      let meas_value = {$tplot}.rise_capacitance__{{PIN}}
      if meas_value > 1e29
        let meas_ok = 0
      end
      let meas_value = {$tplot}.fall_capacitance__{{PIN}}
      if meas_value > 1e29
        let meas_ok = 0
      end
      if meas_ok = 1
        let rise_capacitance__{{PIN}}[$q_s] = {$tplot}.rise_capacitance__{{PIN}}
        let fall_capacitance__{{PIN}}[$q_s] = {$tplot}.fall_capacitance__{{PIN}}
        let capstatus__{{PIN}}[$q_s] = 0
      else
        let capstatus__{{PIN}}[$q_s] = 2
      end
      destroy $tplot
      setplot $resplot
