          let {{NAME}} = 1e30
          meas tran {{NAME}} INTEG i(V_{{RELATED}}) FROM=$e{{EDGE}}_s TO=$r{{EDGE}}_s
