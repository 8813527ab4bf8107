          let {{NAME}}__q_{{SUPPLY}} = 1e30
          meas tran {{NAME}}__q_{{SUPPLY}} INTEG i(V_{{SUPPLY}}) FROM=$pw_a_s TO=$pw_b_s
          let {{NAME}}__i0_{{SUPPLY}} = 1e30
          meas tran {{NAME}}__i0_{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM=$pw_a_s TO=$pw_p_s
          let {{NAME}}__i1_{{SUPPLY}} = 1e30
          meas tran {{NAME}}__i1_{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM=$pw_b_s TO=$pw_q_s
          let pw_worst = {{NAME}}__q_{{SUPPLY}}
          if {{NAME}}__i0_{{SUPPLY}} > pw_worst
            let pw_worst = {{NAME}}__i0_{{SUPPLY}}
          end
          if {{NAME}}__i1_{{SUPPLY}} > pw_worst
            let pw_worst = {{NAME}}__i1_{{SUPPLY}}
          end
          if pw_worst > 1e29
            let pw_ok = 0
          end
