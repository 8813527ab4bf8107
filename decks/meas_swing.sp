          let {{NAME}} = 1e30
          meas tran {{NAME}} FIND v({{PIN}}) AT=$c{{PHASE}}_s
