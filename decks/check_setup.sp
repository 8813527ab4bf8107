            * setup passes when the data is captured and the D->Q delay is
            * within the library's violation_delay_degrade_pct of the long-setup delay
            let pass = 0
            if captured = 1
              if qdelay_v < {{DEGRADE}}*dref
                let pass = 1
              end
            end
