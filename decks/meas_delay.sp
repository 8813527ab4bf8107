          let {{NAME}} = 1e30
          meas tran {{NAME}} TRIG v({{RELATED}}) VAL=$vin_s {{IN_EDGE}}=1 TD=$e{{EDGE}}_s TARG v({{PIN}}) VAL=$vout_s {{OUT_EDGE}}=1 TD=$e{{EDGE}}_s
