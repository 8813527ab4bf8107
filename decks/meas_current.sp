    let {{NAME}} = 1e30
    meas tran {{NAME}} AVG i(V_{{SUPPLY}}) FROM=$lfrom_s TO=$tstop_s
