      * --- {{KIND}}: {{DESCRIPTION}}
      let win = {{WIN_START}} + 2*$tramp_v
      let il = 0
      foreach load_v {{LOAD_LIST}}
        let p = (((iv*{{NTEMP}} + it)*{{NSLEW}} + is)*{{NLOAD}} + il)
        let pt_index[p] = p
        let tries = 0
        let fine_step = 0
        let done = 0
        alter cload c=$load_v
        while done = 0
          * Round the window up to two significant digits: the measurement
          * times below are then exact in the 6 digits $& prints.
          let dec = 10^(floor(log10(win)) - 1)
          let win = ceil(win/dec)*dec
          let tdv = win/10
          * Stimulus: no alterparam, so no reset: temp and options persist
{{STIMULUS}}
          let tstop = tdv + {{NWIN}}*win
          let tstep = win/{{STEPS_PER_WINDOW}}
          if fine_step > 0
            if fine_step < tstep
              let tstep = fine_step
            end
          end
          set tstop_s = "$&tstop"
          set tstep_s = "$&tstep"
          let vlo = {{SLEW_LOWER}}*vdd_now
          let vhi = {{SLEW_UPPER}}*vdd_now
          let vin_th = {{INPUT_THRESHOLD}}*{{INPUT_LEVEL}}
          let vout_th = {{OUTPUT_THRESHOLD}}*vdd_now
          set vlo_s = "$&vlo"
          set vhi_s = "$&vhi"
          set vin_s = "$&vin_th"
          set vout_s = "$&vout_th"
          * Input edge k starts at tdv + (k-1)*win.  Measurements open half a
          * tdv before it; the charge integral closes just after the ramp.
          let m1 = 0.05*win
          let m2 = 1.05*win
          let m3 = 2.05*win
          let r1 = (tdv + $tramp_v)*1.00001
          let r2 = (tdv + win + $tramp_v)*1.00001
          let r3 = (tdv + 2*win + $tramp_v)*1.00001
          set e1_s = "$&m1"
          set e2_s = "$&m2"
          set e3_s = "$&m3"
          set r1_s = "$&r1"
          set r2_s = "$&r2"
          set r3_s = "$&r3"
          * swing checks: before the first edge, before each later edge, at the end
          let c0 = 0.05*win
          let c1 = 1.099*win
          let c2 = 2.099*win
          let c3 = 3.099*win
          set c0_s = "$&c0"
          set c1_s = "$&c1"
          set c2_s = "$&c2"
          set c3_s = "$&c3"
          tran $tstep_s $tstop_s
          rusage trantime
          set tplot = $curplot
          * Measurements: pre-set so a failed meas cannot leave an old value
{{MEASURES}}
          setplot $resplot
          let swing_ok = 1
{{SWING_CHECKS}}
          let meas_ok = 1
{{MEAS_CHECKS}}
          let delay_here = 0
          let trans_here = 0
          let trans_min = 1e30
          let accept = 1
          if swing_ok = 1
            if meas_ok = 1
              * The step must resolve the output edge: at most 1/{{STEPS_PER_EDGE}} of the
              * fastest transition measured, else once more with a finer step.
{{TRACK_MIN}}
              let edge_step = trans_min/{{STEPS_PER_EDGE}}
              if tstep > edge_step
                if fine_step = 0
                  let fine_step = 0.5*edge_step
                  let accept = 0
                end
              end
            end
          end
          if swing_ok = 1
            if accept = 1
              if meas_ok = 1
{{STORE}}
                let status__{{KIND}}[p] = 0
              else
                let status__{{KIND}}[p] = 2
              end
              let done = 1
              * next load: a window several times the slowest response seen
              let win = {{WIN_FACTOR}}*(delay_here + trans_here) + 2*$tramp_v
              if win < {{WIN_MIN}}
                let win = {{WIN_MIN}}
              end
              if delay_here > max_delay
                let max_delay = delay_here
              end
            end
          else
            let tries = tries + 1
            let win = win*{{WIN_GROWTH}}
            if tries >= {{MAX_TRIES}}
              let status__{{KIND}}[p] = 1
              let done = 1
              let win = {{WIN_START}} + 2*$tramp_v
            end
          end
          destroy $tplot
          setplot $resplot
        end
        let il = il + 1
      end
