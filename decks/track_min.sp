              let meas_value = {$tplot}.{{NAME}}
              if meas_value < {{TRACKER}}
                let {{TRACKER}} = meas_value
              end
