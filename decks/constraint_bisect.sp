        * --- {{NAME}}: {{DESCRIPTION}}
        * x is the time from {{DATA}}'s 50 % crossing to the closing edge's 50 %
        * crossing ({{DATA}} before the edge for setup, after it for hold).
        * phase 0 calibrates the D->Q delay with a long setup, 1 and 2 check
        * that +B passes and -B fails, 3 bisects down to the resolution.
        let bound = {{BOUND_START}}
        let phase = 0
        let tries = 0
        let dref = 0
        let lo = 0
        let hi = 0
        let x = 0
        let going = 1
        let {{NAME}}[p] = 0
        let status__{{NAME}}[p] = -1
        while going = 1
          if phase = 0
            let x = 2.5*bound
            let sgn = 1
          else
            let sgn = {{SETUP_SIGN}}
          end
          if phase = 1
            let x = bound
          end
          if phase = 2
            let x = -bound
          end
          if phase = 3
            let x = 0.5*(lo + hi)
          end
          let tclk = 3*bound + $trd_v + $trc_v
          let tclk50 = tclk + 0.5*$trc_v
          let tdata = tclk50 - sgn*x - 0.5*$trd_v
          let tstop = tclk + $trc_v + 2*bound
          * The step must resolve a short glitch on the output near the edge:
          * a fiftieth of the fastest thing in the run (the ramps, the D->Q
          * delay once known), within bound/1000 .. bound/200.
          let tfast = $trc_v
          let trd_now = $trd_v
          if trd_now < tfast
            let tfast = trd_now
          end
          let dref_v = dref
          if dref_v > 0
            if dref_v < tfast
              let tfast = dref_v
            end
          end
          let tstep = tfast/50
          if tstep < bound/1000
            let tstep = bound/1000
          end
          if tstep > bound/200
            let tstep = bound/200
          end
          let dv1 = {{D_FROM}}*vdd_now
          let dv2 = {{D_TO}}*vdd_now
          let ev1 = {{EN_OPEN}}*vdd_now
          let ev2 = {{EN_CLOSED}}*vdd_now
          let ebig = 1000*tstop
          set tdata_s = "$&tdata"
          set tclk_s = "$&tclk"
          set tstop_s = "$&tstop"
          set tstep_s = "$&tstep"
          set dv1_s = "$&dv1"
          set dv2_s = "$&dv2"
          set ev1_s = "$&ev1"
          set ev2_s = "$&ev2"
          set ebig_s = "$&ebig"
          alter @V_{{DATA}}[pulse] = [ $dv1_s $dv2_s $tdata_s $trd_v $trd_v $ebig_s $ebig_s ]
          alter @V_{{ENABLE}}[pulse] = [ $ev1_s $ev2_s $tclk_s $trc_v $trc_v $ebig_s $ebig_s ]
          alter @V_{{ENABLE}}_second[pulse] = [ 0 0 0 $trc_v $trc_v $ebig_s $ebig_s ]
          * read the output just before the end; delays from just before the data edge
          let tend = tstop*0.9999
          set tend_s = "$&tend"
          let from = tdata*0.999
          set from_s = "$&from"
          tran $tstep_s $tstop_s
          set tplot = $curplot
          let qend = 1e30
          meas tran qend FIND v({{OUTPUT}}) AT=$tend_s
          let qdelay = 1e30
          meas tran qdelay TRIG v({{DATA}}) VAL=$vhalf_s {{D_EDGE}}=1 TD=$from_s TARG v({{OUTPUT}}) VAL=$vhalf_s {{Q_EDGE}}=1 TD=$from_s
          let qmax = 1e30
          meas tran qmax MAX v({{OUTPUT}}) FROM=$tclk_s TO=$tstop_s
          let qmin = 1e30
          meas tran qmin MIN v({{OUTPUT}}) FROM=$tclk_s TO=$tstop_s
          setplot $resplot
          let qend_v = {$tplot}.qend
          let qdelay_v = {$tplot}.qdelay
          let qmax_v = {$tplot}.qmax
          let qmin_v = {$tplot}.qmin
          destroy $tplot
          setplot $resplot
          * captured: the output ends at the new data level
          let captured = 0
          let qerr = abs(qend_v - {{Q_NEW}}*vdd_now)
          if qerr < 0.1*vdd_now
            let captured = 1
          end
          if phase = 0
            if captured = 1
              if qdelay_v < 1e29
                let dref = qdelay_v
                let bound = 2*(dref + $trd_v + $trc_v) + 20e-12
                let phase = 1
              end
            else
              * the output did not settle: a longer layout
              let bound = 4*bound
              let tries = tries + 1
              if tries >= {{MAX_TRIES}}
                let status__{{NAME}}[p] = 1
                let going = 0
              end
            end
          else
{{PASS_CHECK}}
            if phase = 3
              if pass = 1
                let hi = x
              else
                let lo = x
              end
              let span = hi - lo
              if span < {{RESOLUTION}}*bound
                let {{NAME}}[p] = hi
                let status__{{NAME}}[p] = 0
                let going = 0
              end
            end
            if phase = 2
              if pass = 1
                * passes even at -B: the constraint lies beyond the bracket
                let status__{{NAME}}[p] = 3
                let going = 0
              else
                let lo = -bound
                let hi = bound
                let phase = 3
              end
            end
            if phase = 1
              if pass = 1
                let phase = 2
              else
                let status__{{NAME}}[p] = 3
                let going = 0
              end
            end
          end
        end
