      * --- {{NAME}}: shortest {{ENABLE}} open pulse that moves {{OUTPUT}} to {{Q_NEW}}
      * The latch closes at B, {{DATA}} moves at 2B, the enable opens at 3B for
      * a width w at 50 %; it passes when the output ends at the new level.
      let bound = {{BOUND_START}} + 4*($trc_v + {{DATA_RAMP}})
      let phase = 0
      let tries = 0
      let lo = 0
      let hi = 0
      let w = 0
      let going = 1
      let {{NAME}} = 0
      let st_{{NAME}} = -1
      while going = 1
        if phase = 0
          let w = bound
        else
          let w = 0.5*(lo + hi)
        end
        let t1 = bound
        let t3 = 3*bound
        let tstop = t3 + w + 1.5*bound
        let tstep = bound/200
        let epw = t3 - t1 - $trc_v
        let t4 = t3 + w
        let ev3 = ({{EN_CLOSED}} - {{EN_OPEN}})*vdd_now
        let ev1 = {{EN_OPEN}}*vdd_now
        let ev2 = {{EN_CLOSED}}*vdd_now
        let dv1 = {{D_FROM}}*vdd_now
        let dv2 = {{D_TO}}*vdd_now
        let t2 = 2*bound
        let big = 1000*tstop
        set t1_s = "$&t1"
        set t2_s = "$&t2"
        set epw_s = "$&epw"
        set t4_s = "$&t4"
        set ev3_s = "$&ev3"
        set ev1_s = "$&ev1"
        set ev2_s = "$&ev2"
        set dv1_s = "$&dv1"
        set dv2_s = "$&dv2"
        set big_s = "$&big"
        set tstop_s = "$&tstop"
        set tstep_s = "$&tstep"
        * closes at t1, opens at t3 and stays open; the second source closes it at t3 + w
        alter @V_{{ENABLE}}[pulse] = [ $ev1_s $ev2_s $t1_s $trc_v $trc_v $epw_s $big_s ]
        alter @V_{{ENABLE}}_second[pulse] = [ 0 $ev3_s $t4_s $trc_v $trc_v $big_s $big_s ]
        alter @V_{{DATA}}[pulse] = [ $dv1_s $dv2_s $t2_s {{DATA_RAMP}} {{DATA_RAMP}} $big_s $big_s ]
        * read the output just before the end; delays from just before the data edge
        let tend = tstop*0.9999
        set tend_s = "$&tend"
        tran $tstep_s $tstop_s
        set tplot = $curplot
        let qend = 1e30
        meas tran qend FIND v({{OUTPUT}}) AT=$tend_s
        setplot $resplot
        let qend_v = {$tplot}.qend
        destroy $tplot
        setplot $resplot
        let pass = 0
        let qerr = abs(qend_v - {{Q_NEW}}*vdd_now)
        if qerr < 0.1*vdd_now
          let pass = 1
        end
        if phase = 1
          if pass = 1
            let hi = w
          else
            let lo = w
          end
          let span = hi - lo
          if span < {{RESOLUTION}}*bound
            let {{NAME}} = hi
            let st_{{NAME}} = 0
            let going = 0
          end
        end
        if phase = 0
          if pass = 1
            let lo = 0
            let hi = bound
            let phase = 1
          else
            let bound = 4*bound
            let tries = tries + 1
            if tries >= {{MAX_TRIES}}
              let st_{{NAME}} = 1
              let going = 0
            end
          end
        end
      end
