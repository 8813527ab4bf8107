let q_{{NAME}}{{SUPPLY}} = 1e30
meas tran q_{{NAME}}{{SUPPLY}} INTEG i(V_{{SUPPLY}}) FROM={{T_FROM}} TO={{T_TO}}
let i0_{{NAME}}{{SUPPLY}} = 1e30
meas tran i0_{{NAME}}{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM={{T_STATIC0}} TO={{T_FROM}}
let i1_{{NAME}}{{SUPPLY}} = 1e30
meas tran i1_{{NAME}}{{SUPPLY}} AVG i(V_{{SUPPLY}}) FROM={{T_STATIC1}} TO={{T_TO}}
