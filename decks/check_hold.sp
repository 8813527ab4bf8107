            * hold passes when the output keeps the held level: it moves by
            * less than the degrade fraction of VDD after the closing edge
            let pass = 0
            let qmove = qmax_v - {{Q_HELD}}*vdd_now
            if {{Q_HELD}} = 1
              let qmove = {{Q_HELD}}*vdd_now - qmin_v
            end
            if qmove < {{GLITCH}}*vdd_now
              let pass = 1
            end
