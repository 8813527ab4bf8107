          let {{NAME}} = 1e30
          meas tran {{NAME}} TRIG v({{PIN}}) VAL=${{FROM}}_s {{OUT_EDGE}}=1 TD=$e{{EDGE}}_s TARG v({{PIN}}) VAL=${{TO}}_s {{OUT_EDGE}}=1 TD=$e{{EDGE}}_s
