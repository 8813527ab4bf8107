let q_{{SUPPLY}} = 1e30
meas tran q_{{SUPPLY}} INTEG i(V_{{SUPPLY}}) FROM={{T_FROM}} TO={{T_TO}}
let i0_{{SUPPLY}} = 1e30
meas tran i0_{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM={{T_STATIC0}} TO={{T_FROM}}
let i1_{{SUPPLY}} = 1e30
meas tran i1_{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM={{T_STATIC1}} TO={{T_TO}}
