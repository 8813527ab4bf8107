          * {{NAME}}: energy from the supplies over window {{EDGE}} less the static
          * current ({{LOAD_NOTE}}); issue 16, docs/liberty.md "Internal power".
          * After tran the current plot is the transient's: loop vectors are read from $resplot.
          * Window {{EDGE}} starts at {{EDGE_START}}, the next at {{NEXT_START}} (a latch's
          * set-up windows are shorter than win); the edge comes 0.1 win into its window.
          let pw_a = {{EDGE_START}} + 0.05*{$resplot}.win
          let pw_p = {{EDGE_START}} + 0.09*{$resplot}.win
          let pw_b = {{NEXT_START}} + 0.05*{$resplot}.win
          let pw_q = {{NEXT_START}} + 0.09*{$resplot}.win
          set pw_a_s = "$&pw_a"
          set pw_p_s = "$&pw_p"
          set pw_b_s = "$&pw_b"
          set pw_q_s = "$&pw_q"
          let pw_ok = 1
{{SUPPLY_MEASURES}}
          let {{NAME}} = 1e30
          if pw_ok = 1
            let {{NAME}} = -({{ENERGY_SUM}}) - {{LOAD_TERM}}
          end
