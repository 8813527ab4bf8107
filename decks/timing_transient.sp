      * --- {{KIND}}: {{DESCRIPTION}}
      let win = {{WIN_START}} + {{RAMP_SPAN}}*$tramp_v
      * The edge step accepted at the previous load of this slew row: when the
      * window's own step is coarser, this load would fail the edge check
      * (transitions grow with load), so it starts at the re-run's half edge
      * step and the coarse first transient is not run.
      let step_guess = 0
      * Windows that only set a state (a latch's close and data edges) last
      * the window of the row's lightest load, not the heavier loads' longer one.
      let setup_win = 0
      let il = 0
      foreach load_v {{LOAD_LIST}}
        let p = (((iv*{{NTEMP}} + it)*{{NSLEW}} + is)*{{NLOAD}} + il)
        let pt_index[p] = p
        let tries = 0
        let fine_step = 0
        let refined = 0
        let done = 0
        alter cload c=$load_v
        while done = 0
          * Round the window up to two significant digits: the measurement
          * times below are then exact in the 6 digits $& prints.
          let dec = 10^(floor(log10(win)) - 1)
          let win = ceil(win/dec)*dec
          let tdv = win/10
          let swin = win
          if setup_win > 0
            if setup_win < win
              let swin = setup_win
            end
          end
          * Edge k starts at tdv + ws<k>; the transient ends one window after the last.
{{WINDOW_STARTS}}
          * Stimulus: no alterparam, so no reset: temp and options persist
{{STIMULUS}}
          let tstop = tdv + ws{{NEND}}
          let tstep = win/{{STEPS_PER_WINDOW}}
          if refined = 0
            if step_guess > 0
              if tstep > step_guess
                let fine_step = 0.5*step_guess
                let refined = 1
              end
            end
          end
          if fine_step > 0
            if fine_step < tstep
              let tstep = fine_step
            end
          end
          * A count, not a time: a transient that would take more than
          * {{MAX_STEPS}} steps (a grown window at an edge-refined step) is not
          * run; the point is step_budget (3), reported, never a value.
          if tstop > {{MAX_STEPS}}*tstep
            let status__{{KIND}}[p] = 3
            let done = 1
            let step_guess = 0
            let win = {{WIN_START}} + {{RAMP_SPAN}}*$tramp_v
          else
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
            * Input edge k starts at tdv + ws<k>.  Measurements open half a
            * tdv before it; the charge integral closes just after the ramp.
            * Swing checks: before the first edge, before each later edge, at the end.
            let c0 = 0.05*win
            set c0_s = "$&c0"
  {{EDGE_TIMES}}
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
            let edge_step = 0
            let accept = 1
            if swing_ok = 1
              if meas_ok = 1
                * The step must resolve the output edge: at most 1/{{STEPS_PER_EDGE}} of the
                * fastest transition measured, else once more with a finer step.
  {{TRACK_MIN}}
                let edge_step = trans_min/{{STEPS_PER_EDGE}}
                if tstep > edge_step
                  if refined = 0
                    let fine_step = 0.5*edge_step
                    let refined = 1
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
                let step_guess = edge_step
                * next load: a window several times the slowest response seen
                let win = {{WIN_FACTOR}}*(delay_here + trans_here) + {{RAMP_SPAN}}*$tramp_v
                if win < {{WIN_MIN}}
                  let win = {{WIN_MIN}}
                end
                if setup_win = 0
                  let dec = 10^(floor(log10(win)) - 1)
                  let setup_win = ceil(win/dec)*dec
                end
                if delay_here > max_delay
                  let max_delay = delay_here
                end
              end
            else
              let tries = tries + 1
              let win = win*{{WIN_GROWTH}}
              * the step follows the grown window: a step refined for a faster
              * edge (the lighter load's, or this window's) would multiply the
              * steps by the growth at every retry
              let fine_step = 0
              let refined = 0
              let step_guess = 0
              * an output that did not settle: set-up windows grow with the window again
              let setup_win = 0
              if tries >= {{MAX_TRIES}}
                let status__{{KIND}}[p] = 1
                let done = 1
                let win = {{WIN_START}} + {{RAMP_SPAN}}*$tramp_v
              end
            end
            * For bench_cells: simulated time, step cap, accepted, output settled
            echo JS_TRAN {{KIND}} $&tstop $&tstep $&accept $&swing_ok
            destroy $tplot
            setplot $resplot
          end
        end
        let il = il + 1
      end
