* joulescale-datasheets timing deck
* cell test_inv, process section tt
* Generated from decks/timing.sp by DeckWriter; one ngspice session runs it all.

* Models and cell
.lib "MODELS/sky130.lib.spice" tt
.option scale=1e-6
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Supplies
V_VGND VGND 0 0
V_VNB VNB 0 0
V_VPB VPB 0 1.8
V_VPWR VPWR 0 1.8

* Stimulus: one PULSE source per input, set with alter before every
* transient (edges at td + k*window; the full 0-100 % ramp is tramp).
V_A A 0 PULSE(0 0 0 1p 1p 1n 2n)

* Device under test
XDUT A VGND VNB VPB VPWR Y test_inv

* Load
Cload Y 0 1f

.control
* Results live in their own plot; each transient's plot is destroyed after use.
* The first vector of a plot is its scale, so the index vectors come first.
setplot new
set lkplot = $curplot
let lk_index = vector(2)
let leakage__s0 = vector(2)*0
let lkstatus__leakage__s0 = vector(2)*0 - 1
let leakage__s1 = vector(2)*0
let lkstatus__leakage__s1 = vector(2)*0 - 1
setplot new
set capplot = $curplot
let cap_index = vector(4)
let rise_capacitance__A = vector(4)*0
let fall_capacitance__A = vector(4)*0
let capstatus__A = vector(4)*0 - 1
* --- internal power of input pins (PowerProcedure): a plot and file of its own
setplot new
set pwplot = $curplot
let pw_index = vector(4)

* --- end of internal power vectors
setplot new
set resplot = $curplot
let pt_index = vector(8)
let npts = 8
let status__A__Y__fall = vector(npts)*0 - 1
let cell_fall__A__Y = vector(npts)*0
let fall_transition__A__Y = vector(npts)*0
let fall_power__A__Y = vector(npts)*0
let status__A__Y__rise = vector(npts)*0 - 1
let cell_rise__A__Y = vector(npts)*0
let rise_transition__A__Y = vector(npts)*0
let rise_power__A__Y = vector(npts)*0
option gmin=1e-15
let iv = 0
foreach vdd_v 1.8 0.9
  alter V_VPB dc=$vdd_v
  alter V_VPWR dc=$vdd_v
  let it = 0
  foreach temp_v 25
    set temp=$temp_v
    let vdd_now = $vdd_v
    let max_delay = 0
    let is = 0
    foreach tramp_v 1.666666667e-11 1.666666667e-10
      * --- A__Y__fall: combinational A rise -> Y fall
      let win = 1e-09 + 1*$tramp_v
      * The edge step accepted at the previous load of this slew row: when the
      * window's own step is coarser, this load would fail the edge check
      * (transitions grow with load), so it starts at the re-run's half edge
      * step and the coarse first transient is not run.
      let step_guess = 0
      * Windows that only set a state (a latch's close and data edges) last
      * the window of the row's lightest load, not the heavier loads' longer one.
      let setup_win = 0
      let il = 0
      foreach load_v 1e-15 1e-14
        let p = (((iv*1 + it)*2 + is)*2 + il)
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
          let ws1 = 0
          let ws2 = ws1 + win
          * Stimulus: no alterparam, so no reset: temp and options persist
          * A: 0 -> 1 at edge 1, held to the end
          let pv1 = 0*vdd_now
          let pv2 = 1*vdd_now
          let pdel = tdv + ws1
          let pwid = 1000*win - $tramp_v
          let pper = 1000*win
          set pv1_s = "$&pv1"
          set pv2_s = "$&pv2"
          set pdel_s = "$&pdel"
          set pwid_s = "$&pwid"
          set pper_s = "$&pper"
          alter @V_A[pulse] = [ $pv1_s $pv2_s $pdel_s $tramp_v $tramp_v $pwid_s $pper_s ]
          let tstop = tdv + ws2
          let tstep = win/400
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
          * 1000000 steps (a grown window at an edge-refined step) is not
          * run; the point is step_budget (3), reported, never a value.
          if tstop > 1000000*tstep
            let status__A__Y__fall[p] = 3
            let done = 1
            let step_guess = 0
            let win = 1e-09 + 1*$tramp_v
          else
            set tstop_s = "$&tstop"
            set tstep_s = "$&tstep"
            let vlo = 0.2*vdd_now
            let vhi = 0.8*vdd_now
            let vin_th = 0.5*vdd_now
            let vout_th = 0.5*vdd_now
            set vlo_s = "$&vlo"
            set vhi_s = "$&vhi"
            set vin_s = "$&vin_th"
            set vout_s = "$&vout_th"
            * Input edge k starts at tdv + ws<k>.  Measurements open half a
            * tdv before it; the charge integral closes just after the ramp.
            * Swing checks: before the first edge, before each later edge, at the end.
            let c0 = 0.05*win
            set c0_s = "$&c0"
            let m1 = 0.05*win + ws1
          let r1 = (tdv + ws1 + $tramp_v)*1.00001
          let c1 = ws2 + 0.099*win
          set e1_s = "$&m1"
          set r1_s = "$&r1"
          set c1_s = "$&c1"
            tran $tstep_s $tstop_s
            rusage trantime
            set tplot = $curplot
            * Measurements: pre-set so a failed meas cannot leave an old value
            let cell_fall__A__Y = 1e30
          meas tran cell_fall__A__Y TRIG v(A) VAL=$vin_s RISE=1 TD=$e1_s TARG v(Y) VAL=$vout_s FALL=1 TD=$e1_s
          let fall_transition__A__Y = 1e30
          meas tran fall_transition__A__Y TRIG v(Y) VAL=$vhi_s FALL=1 TD=$e1_s TARG v(Y) VAL=$vlo_s FALL=1 TD=$e1_s
          * fall_power__A__Y: energy from the supplies over window 1 less the static
          * current (and half the load's C V^2); issue 16, docs/liberty.md "Internal power".
          * After tran the current plot is the transient's: loop vectors are read from $resplot.
          * Window 1 starts at {$resplot}.ws1, the next at {$resplot}.ws2 (a latch's
          * set-up windows are shorter than win); the edge comes 0.1 win into its window.
          let pw_a = {$resplot}.ws1 + 0.05*{$resplot}.win
          let pw_p = {$resplot}.ws1 + 0.09*{$resplot}.win
          let pw_b = {$resplot}.ws2 + 0.05*{$resplot}.win
          let pw_q = {$resplot}.ws2 + 0.09*{$resplot}.win
          set pw_a_s = "$&pw_a"
          set pw_p_s = "$&pw_p"
          set pw_b_s = "$&pw_b"
          set pw_q_s = "$&pw_q"
          let pw_ok = 1
          let fall_power__A__Y__q_VPB = 1e30
          meas tran fall_power__A__Y__q_VPB INTEG i(V_VPB) FROM=$pw_a_s TO=$pw_b_s
          let fall_power__A__Y__i0_VPB = 1e30
          meas tran fall_power__A__Y__i0_VPB AVG i(V_VPB) FROM=$pw_a_s TO=$pw_p_s
          let fall_power__A__Y__i1_VPB = 1e30
          meas tran fall_power__A__Y__i1_VPB AVG i(V_VPB) FROM=$pw_b_s TO=$pw_q_s
          let pw_worst = fall_power__A__Y__q_VPB
          if fall_power__A__Y__i0_VPB > pw_worst
            let pw_worst = fall_power__A__Y__i0_VPB
          end
          if fall_power__A__Y__i1_VPB > pw_worst
            let pw_worst = fall_power__A__Y__i1_VPB
          end
          if pw_worst > 1e29
            let pw_ok = 0
          end
          let fall_power__A__Y__q_VPWR = 1e30
          meas tran fall_power__A__Y__q_VPWR INTEG i(V_VPWR) FROM=$pw_a_s TO=$pw_b_s
          let fall_power__A__Y__i0_VPWR = 1e30
          meas tran fall_power__A__Y__i0_VPWR AVG i(V_VPWR) FROM=$pw_a_s TO=$pw_p_s
          let fall_power__A__Y__i1_VPWR = 1e30
          meas tran fall_power__A__Y__i1_VPWR AVG i(V_VPWR) FROM=$pw_b_s TO=$pw_q_s
          let pw_worst = fall_power__A__Y__q_VPWR
          if fall_power__A__Y__i0_VPWR > pw_worst
            let pw_worst = fall_power__A__Y__i0_VPWR
          end
          if fall_power__A__Y__i1_VPWR > pw_worst
            let pw_worst = fall_power__A__Y__i1_VPWR
          end
          if pw_worst > 1e29
            let pw_ok = 0
          end
          let fall_power__A__Y = 1e30
          if pw_ok = 1
            let fall_power__A__Y = -({$resplot}.vdd_now*(fall_power__A__Y__q_VPB - (pw_b - pw_a)*(fall_power__A__Y__i0_VPB + fall_power__A__Y__i1_VPB)/2) + {$resplot}.vdd_now*(fall_power__A__Y__q_VPWR - (pw_b - pw_a)*(fall_power__A__Y__i0_VPWR + fall_power__A__Y__i1_VPWR)/2)) - 0.5*$load_v*{$resplot}.vdd_now^2
          end
          let sw0 = 1e30
          meas tran sw0 FIND v(Y) AT=$c0_s
          let sw1 = 1e30
          meas tran sw1 FIND v(Y) AT=$c1_s
            setplot $resplot
            let swing_ok = 1
            * $-substitution in an if condition is frozen when the loop is parsed: test a plain vector
          let swing_err = abs({$tplot}.sw0 - 1*vdd_now)
          if swing_err > 0.05*vdd_now
            let swing_ok = 0
          end
          * $-substitution in an if condition is frozen when the loop is parsed: test a plain vector
          let swing_err = abs({$tplot}.sw1 - 0*vdd_now)
          if swing_err > 0.05*vdd_now
            let swing_ok = 0
          end
            let meas_ok = 1
            let meas_value = {$tplot}.cell_fall__A__Y
          if meas_value > 1e29
            let meas_ok = 0
          end
          let meas_value = {$tplot}.fall_transition__A__Y
          if meas_value > 1e29
            let meas_ok = 0
          end
          let meas_value = {$tplot}.fall_power__A__Y
          if meas_value > 1e29
            let meas_ok = 0
          end
            let delay_here = 0
            let trans_here = 0
            let trans_min = 1e30
            let edge_step = 0
            let accept = 1
            if swing_ok = 1
              if meas_ok = 1
                * The step must resolve the output edge: at most 1/20 of the
                * fastest transition measured, else once more with a finer step.
                let meas_value = {$tplot}.fall_transition__A__Y
              if meas_value < trans_min
                let trans_min = meas_value
              end
                let edge_step = trans_min/20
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
                let meas_value = {$tplot}.cell_fall__A__Y
              if meas_value > delay_here
                let delay_here = meas_value
              end
              let cell_fall__A__Y[p] = {$tplot}.cell_fall__A__Y
              let meas_value = {$tplot}.fall_transition__A__Y
              if meas_value > trans_here
                let trans_here = meas_value
              end
              let fall_transition__A__Y[p] = {$tplot}.fall_transition__A__Y
              let fall_power__A__Y[p] = {$tplot}.fall_power__A__Y
                  let status__A__Y__fall[p] = 0
                else
                  let status__A__Y__fall[p] = 2
                end
                let done = 1
                let step_guess = edge_step
                * next load: a window several times the slowest response seen
                let win = 6*(delay_here + trans_here) + 1*$tramp_v
                if win < 2e-10
                  let win = 2e-10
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
              let win = win*4
              * the step follows the grown window: a step refined for a faster
              * edge (the lighter load's, or this window's) would multiply the
              * steps by the growth at every retry
              let fine_step = 0
              let refined = 0
              let step_guess = 0
              * an output that did not settle: set-up windows grow with the window again
              let setup_win = 0
              if tries >= 11
                let status__A__Y__fall[p] = 1
                let done = 1
                let win = 1e-09 + 1*$tramp_v
              end
            end
            * For bench_cells: simulated time, step cap, accepted, output settled
            echo JS_TRAN A__Y__fall $&tstop $&tstep $&accept $&swing_ok
            destroy $tplot
            setplot $resplot
          end
        end
        let il = il + 1
      end
      * --- A__Y__rise: combinational A fall -> Y rise
      let win = 1e-09 + 1*$tramp_v
      * The edge step accepted at the previous load of this slew row: when the
      * window's own step is coarser, this load would fail the edge check
      * (transitions grow with load), so it starts at the re-run's half edge
      * step and the coarse first transient is not run.
      let step_guess = 0
      * Windows that only set a state (a latch's close and data edges) last
      * the window of the row's lightest load, not the heavier loads' longer one.
      let setup_win = 0
      let il = 0
      foreach load_v 1e-15 1e-14
        let p = (((iv*1 + it)*2 + is)*2 + il)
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
          let ws1 = 0
          let ws2 = ws1 + win
          * Stimulus: no alterparam, so no reset: temp and options persist
          * A: 1 -> 0 at edge 1, held to the end
          let pv1 = 1*vdd_now
          let pv2 = 0*vdd_now
          let pdel = tdv + ws1
          let pwid = 1000*win - $tramp_v
          let pper = 1000*win
          set pv1_s = "$&pv1"
          set pv2_s = "$&pv2"
          set pdel_s = "$&pdel"
          set pwid_s = "$&pwid"
          set pper_s = "$&pper"
          alter @V_A[pulse] = [ $pv1_s $pv2_s $pdel_s $tramp_v $tramp_v $pwid_s $pper_s ]
          let tstop = tdv + ws2
          let tstep = win/400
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
          * 1000000 steps (a grown window at an edge-refined step) is not
          * run; the point is step_budget (3), reported, never a value.
          if tstop > 1000000*tstep
            let status__A__Y__rise[p] = 3
            let done = 1
            let step_guess = 0
            let win = 1e-09 + 1*$tramp_v
          else
            set tstop_s = "$&tstop"
            set tstep_s = "$&tstep"
            let vlo = 0.2*vdd_now
            let vhi = 0.8*vdd_now
            let vin_th = 0.5*vdd_now
            let vout_th = 0.5*vdd_now
            set vlo_s = "$&vlo"
            set vhi_s = "$&vhi"
            set vin_s = "$&vin_th"
            set vout_s = "$&vout_th"
            * Input edge k starts at tdv + ws<k>.  Measurements open half a
            * tdv before it; the charge integral closes just after the ramp.
            * Swing checks: before the first edge, before each later edge, at the end.
            let c0 = 0.05*win
            set c0_s = "$&c0"
            let m1 = 0.05*win + ws1
          let r1 = (tdv + ws1 + $tramp_v)*1.00001
          let c1 = ws2 + 0.099*win
          set e1_s = "$&m1"
          set r1_s = "$&r1"
          set c1_s = "$&c1"
            tran $tstep_s $tstop_s
            rusage trantime
            set tplot = $curplot
            * Measurements: pre-set so a failed meas cannot leave an old value
            let cell_rise__A__Y = 1e30
          meas tran cell_rise__A__Y TRIG v(A) VAL=$vin_s FALL=1 TD=$e1_s TARG v(Y) VAL=$vout_s RISE=1 TD=$e1_s
          let rise_transition__A__Y = 1e30
          meas tran rise_transition__A__Y TRIG v(Y) VAL=$vlo_s RISE=1 TD=$e1_s TARG v(Y) VAL=$vhi_s RISE=1 TD=$e1_s
          * rise_power__A__Y: energy from the supplies over window 1 less the static
          * current (and half the load's C V^2); issue 16, docs/liberty.md "Internal power".
          * After tran the current plot is the transient's: loop vectors are read from $resplot.
          * Window 1 starts at {$resplot}.ws1, the next at {$resplot}.ws2 (a latch's
          * set-up windows are shorter than win); the edge comes 0.1 win into its window.
          let pw_a = {$resplot}.ws1 + 0.05*{$resplot}.win
          let pw_p = {$resplot}.ws1 + 0.09*{$resplot}.win
          let pw_b = {$resplot}.ws2 + 0.05*{$resplot}.win
          let pw_q = {$resplot}.ws2 + 0.09*{$resplot}.win
          set pw_a_s = "$&pw_a"
          set pw_p_s = "$&pw_p"
          set pw_b_s = "$&pw_b"
          set pw_q_s = "$&pw_q"
          let pw_ok = 1
          let rise_power__A__Y__q_VPB = 1e30
          meas tran rise_power__A__Y__q_VPB INTEG i(V_VPB) FROM=$pw_a_s TO=$pw_b_s
          let rise_power__A__Y__i0_VPB = 1e30
          meas tran rise_power__A__Y__i0_VPB AVG i(V_VPB) FROM=$pw_a_s TO=$pw_p_s
          let rise_power__A__Y__i1_VPB = 1e30
          meas tran rise_power__A__Y__i1_VPB AVG i(V_VPB) FROM=$pw_b_s TO=$pw_q_s
          let pw_worst = rise_power__A__Y__q_VPB
          if rise_power__A__Y__i0_VPB > pw_worst
            let pw_worst = rise_power__A__Y__i0_VPB
          end
          if rise_power__A__Y__i1_VPB > pw_worst
            let pw_worst = rise_power__A__Y__i1_VPB
          end
          if pw_worst > 1e29
            let pw_ok = 0
          end
          let rise_power__A__Y__q_VPWR = 1e30
          meas tran rise_power__A__Y__q_VPWR INTEG i(V_VPWR) FROM=$pw_a_s TO=$pw_b_s
          let rise_power__A__Y__i0_VPWR = 1e30
          meas tran rise_power__A__Y__i0_VPWR AVG i(V_VPWR) FROM=$pw_a_s TO=$pw_p_s
          let rise_power__A__Y__i1_VPWR = 1e30
          meas tran rise_power__A__Y__i1_VPWR AVG i(V_VPWR) FROM=$pw_b_s TO=$pw_q_s
          let pw_worst = rise_power__A__Y__q_VPWR
          if rise_power__A__Y__i0_VPWR > pw_worst
            let pw_worst = rise_power__A__Y__i0_VPWR
          end
          if rise_power__A__Y__i1_VPWR > pw_worst
            let pw_worst = rise_power__A__Y__i1_VPWR
          end
          if pw_worst > 1e29
            let pw_ok = 0
          end
          let rise_power__A__Y = 1e30
          if pw_ok = 1
            let rise_power__A__Y = -({$resplot}.vdd_now*(rise_power__A__Y__q_VPB - (pw_b - pw_a)*(rise_power__A__Y__i0_VPB + rise_power__A__Y__i1_VPB)/2) + {$resplot}.vdd_now*(rise_power__A__Y__q_VPWR - (pw_b - pw_a)*(rise_power__A__Y__i0_VPWR + rise_power__A__Y__i1_VPWR)/2)) - 0.5*$load_v*{$resplot}.vdd_now^2
          end
          let sw0 = 1e30
          meas tran sw0 FIND v(Y) AT=$c0_s
          let sw1 = 1e30
          meas tran sw1 FIND v(Y) AT=$c1_s
            setplot $resplot
            let swing_ok = 1
            * $-substitution in an if condition is frozen when the loop is parsed: test a plain vector
          let swing_err = abs({$tplot}.sw0 - 0*vdd_now)
          if swing_err > 0.05*vdd_now
            let swing_ok = 0
          end
          * $-substitution in an if condition is frozen when the loop is parsed: test a plain vector
          let swing_err = abs({$tplot}.sw1 - 1*vdd_now)
          if swing_err > 0.05*vdd_now
            let swing_ok = 0
          end
            let meas_ok = 1
            let meas_value = {$tplot}.cell_rise__A__Y
          if meas_value > 1e29
            let meas_ok = 0
          end
          let meas_value = {$tplot}.rise_transition__A__Y
          if meas_value > 1e29
            let meas_ok = 0
          end
          let meas_value = {$tplot}.rise_power__A__Y
          if meas_value > 1e29
            let meas_ok = 0
          end
            let delay_here = 0
            let trans_here = 0
            let trans_min = 1e30
            let edge_step = 0
            let accept = 1
            if swing_ok = 1
              if meas_ok = 1
                * The step must resolve the output edge: at most 1/20 of the
                * fastest transition measured, else once more with a finer step.
                let meas_value = {$tplot}.rise_transition__A__Y
              if meas_value < trans_min
                let trans_min = meas_value
              end
                let edge_step = trans_min/20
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
                let meas_value = {$tplot}.cell_rise__A__Y
              if meas_value > delay_here
                let delay_here = meas_value
              end
              let cell_rise__A__Y[p] = {$tplot}.cell_rise__A__Y
              let meas_value = {$tplot}.rise_transition__A__Y
              if meas_value > trans_here
                let trans_here = meas_value
              end
              let rise_transition__A__Y[p] = {$tplot}.rise_transition__A__Y
              let rise_power__A__Y[p] = {$tplot}.rise_power__A__Y
                  let status__A__Y__rise[p] = 0
                else
                  let status__A__Y__rise[p] = 2
                end
                let done = 1
                let step_guess = edge_step
                * next load: a window several times the slowest response seen
                let win = 6*(delay_here + trans_here) + 1*$tramp_v
                if win < 2e-10
                  let win = 2e-10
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
              let win = win*4
              * the step follows the grown window: a step refined for a faster
              * edge (the lighter load's, or this window's) would multiply the
              * steps by the growth at every retry
              let fine_step = 0
              let refined = 0
              let step_guess = 0
              * an output that did not settle: set-up windows grow with the window again
              let setup_win = 0
              if tries >= 11
                let status__A__Y__rise[p] = 1
                let done = 1
                let win = 1e-09 + 1*$tramp_v
              end
            end
            * For bench_cells: simulated time, step cap, accepted, output settled
            echo JS_TRAN A__Y__rise $&tstop $&tstep $&accept $&swing_ok
            destroy $tplot
            setplot $resplot
          end
        end
        let il = il + 1
      end
      * --- input capacitance of A: charge drawn from its source over each
      * ramp, divided by VDD (side inputs: none).  A short transient of
      * its own, so the window and the time step follow the ramp, not the delay.
      alter cload c=1e-15
      let win = 4*$tramp_v + 50e-12
      let dec = 10^(floor(log10(win)) - 1)
      let win = ceil(win/dec)*dec
      let tdv = win/10
          * A: 0 -> 1 at edge 1, back after 1 window(s)
          let pv1 = 0*vdd_now
          let pv2 = 1*vdd_now
          let pdel = tdv + 0*win
          let pwid = 1*win - $tramp_v
          let pper = 1000*win
          set pv1_s = "$&pv1"
          set pv2_s = "$&pv2"
          set pdel_s = "$&pdel"
          set pwid_s = "$&pwid"
          set pper_s = "$&pper"
          alter @V_A[pulse] = [ $pv1_s $pv2_s $pdel_s $tramp_v $tramp_v $pwid_s $pper_s ]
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
      let q = (iv*1 + it)*2 + is
      set q_s = "$&q"
      tran $tstep_s $tstop_s
      rusage trantime
      set tplot = $curplot
      let rise_capacitance__A = 1e30
      meas tran rise_capacitance__A INTEG i(V_A) FROM=$e1_s TO=$r1_s
      let fall_capacitance__A = 1e30
      meas tran fall_capacitance__A INTEG i(V_A) FROM=$e2_s TO=$r2_s
      setplot $capplot
      let cap_index[$q_s] = $q_s
      let meas_ok = 1
      let meas_value = {$tplot}.rise_capacitance__A
      if meas_value > 1e29
        let meas_ok = 0
      end
      let meas_value = {$tplot}.fall_capacitance__A
      if meas_value > 1e29
        let meas_ok = 0
      end
      if meas_ok = 1
        let rise_capacitance__A[$q_s] = {$tplot}.rise_capacitance__A
        let fall_capacitance__A[$q_s] = {$tplot}.fall_capacitance__A
        let capstatus__A[$q_s] = 0
      else
        let capstatus__A[$q_s] = 2
      end
      destroy $tplot
      setplot $resplot

      let is = is + 1
      * Progress: one line per finished slew row, read by the runner as ngspice runs
      echo JS_PROGRESS slew_row $&iv $&it $&is
    end
    * --- leakage state leakage__s0: when !A
    let q = iv*1 + it
    set q_s = "$&q"
    set vdd_s = "$&vdd_now"
    let win = 40*max_delay + 0.001
    let dec = 10^(floor(log10(win)) - 1)
    let win = ceil(win/dec)*dec
    let tdv = win/10
    set tramp_v = 1e-10
          * A: 0 -> 0 at edge 0, back after 1 window(s)
          let pv1 = 0*vdd_now
          let pv2 = 0*vdd_now
          let pdel = tdv + 0*win
          let pwid = 1*win - $tramp_v
          let pper = 1000*win
          set pv1_s = "$&pv1"
          set pv2_s = "$&pv2"
          set pdel_s = "$&pdel"
          set pwid_s = "$&pwid"
          set pper_s = "$&pper"
          alter @V_A[pulse] = [ $pv1_s $pv2_s $pdel_s $tramp_v $tramp_v $pwid_s $pper_s ]
    let tstop = tdv + 3*win
    let tstep = win/50
    let lfrom = tdv + 2.5*win
    set tstop_s = "$&tstop"
    set tstep_s = "$&tstep"
    set lfrom_s = "$&lfrom"
    tran $tstep_s $tstop_s
    rusage trantime
    set tplot = $curplot
    let i__VPB = 1e30
    meas tran i__VPB AVG i(V_VPB) FROM=$lfrom_s TO=$tstop_s
    let i__VPWR = 1e30
    meas tran i__VPWR AVG i(V_VPWR) FROM=$lfrom_s TO=$tstop_s
    setplot $lkplot
    let lk_index[$q_s] = $q_s
    let meas_ok = 1
          let meas_value = {$tplot}.i__VPB
          if meas_value > 1e29
            let meas_ok = 0
          end
          let meas_value = {$tplot}.i__VPWR
          if meas_value > 1e29
            let meas_ok = 0
          end
    if meas_ok = 1
      let leakage__s0[$q_s] = -($vdd_s * {$tplot}.i__VPB + $vdd_s * {$tplot}.i__VPWR)
      let lkstatus__leakage__s0[$q_s] = 0
    else
      let lkstatus__leakage__s0[$q_s] = 2
    end
    destroy $tplot
    setplot $resplot
    * --- leakage state leakage__s1: when A
    let q = iv*1 + it
    set q_s = "$&q"
    set vdd_s = "$&vdd_now"
    let win = 40*max_delay + 0.001
    let dec = 10^(floor(log10(win)) - 1)
    let win = ceil(win/dec)*dec
    let tdv = win/10
    set tramp_v = 1e-10
          * A: 1 -> 1 at edge 0, back after 1 window(s)
          let pv1 = 1*vdd_now
          let pv2 = 1*vdd_now
          let pdel = tdv + 0*win
          let pwid = 1*win - $tramp_v
          let pper = 1000*win
          set pv1_s = "$&pv1"
          set pv2_s = "$&pv2"
          set pdel_s = "$&pdel"
          set pwid_s = "$&pwid"
          set pper_s = "$&pper"
          alter @V_A[pulse] = [ $pv1_s $pv2_s $pdel_s $tramp_v $tramp_v $pwid_s $pper_s ]
    let tstop = tdv + 3*win
    let tstep = win/50
    let lfrom = tdv + 2.5*win
    set tstop_s = "$&tstop"
    set tstep_s = "$&tstep"
    set lfrom_s = "$&lfrom"
    tran $tstep_s $tstop_s
    rusage trantime
    set tplot = $curplot
    let i__VPB = 1e30
    meas tran i__VPB AVG i(V_VPB) FROM=$lfrom_s TO=$tstop_s
    let i__VPWR = 1e30
    meas tran i__VPWR AVG i(V_VPWR) FROM=$lfrom_s TO=$tstop_s
    setplot $lkplot
    let lk_index[$q_s] = $q_s
    let meas_ok = 1
          let meas_value = {$tplot}.i__VPB
          if meas_value > 1e29
            let meas_ok = 0
          end
          let meas_value = {$tplot}.i__VPWR
          if meas_value > 1e29
            let meas_ok = 0
          end
    if meas_ok = 1
      let leakage__s1[$q_s] = -($vdd_s * {$tplot}.i__VPB + $vdd_s * {$tplot}.i__VPWR)
      let lkstatus__leakage__s1[$q_s] = 0
    else
      let lkstatus__leakage__s1[$q_s] = 2
    end
    destroy $tplot
    setplot $resplot
    let it = it + 1
  end
  let iv = iv + 1
end

* Measurements out: one column per measurement vector, one row per point.
setplot $resplot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata results.txt pt_index status__A__Y__fall cell_fall__A__Y fall_transition__A__Y fall_power__A__Y status__A__Y__rise cell_rise__A__Y rise_transition__A__Y rise_power__A__Y
setplot $lkplot
wrdata leakage.txt lk_index lkstatus__leakage__s0 leakage__s0 lkstatus__leakage__s1 leakage__s1
setplot $capplot
wrdata capacitance.txt cap_index rise_capacitance__A fall_capacitance__A capstatus__A
* internal power of input pins
setplot $pwplot
wrdata power.txt pw_index
echo JOULESCALE_DECK_DONE
quit
.endc
.end
