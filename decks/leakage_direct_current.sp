let ia_{{SUPPLY}} = 1e30
meas tran ia_{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM={{T_FROM}} TO={{T_MIDDLE}}
let ib_{{SUPPLY}} = 1e30
meas tran ib_{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM={{T_MIDDLE}} TO={{T_TO}}
