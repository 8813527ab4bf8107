          let meas_value = {$tplot}.{{NAME}}
          if meas_value > 1e29
            let meas_ok = 0
          end
