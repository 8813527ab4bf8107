          * $-substitution in an if condition is frozen when the loop is parsed: test a plain vector
          let swing_err = abs({$tplot}.{{NAME}} - {{LEVEL}}*vdd_now)
          if swing_err > {{SWING_TOLERANCE}}*vdd_now
            let swing_ok = 0
          end
