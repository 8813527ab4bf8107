let v0_{{OUTPUT}} = 1e30
meas tran v0_{{OUTPUT}} FIND v({{OUTPUT}}) AT={{T_FROM}}
let v1_{{OUTPUT}} = 1e30
meas tran v1_{{OUTPUT}} FIND v({{OUTPUT}}) AT={{T_MIDDLE}}
let v2_{{OUTPUT}} = 1e30
meas tran v2_{{OUTPUT}} FIND v({{OUTPUT}}) AT={{T_TO}}
let vlo_{{OUTPUT}} = 1e30
meas tran vlo_{{OUTPUT}} MIN v({{OUTPUT}}) FROM={{T_FROM}} TO={{T_TO}}
let vhi_{{OUTPUT}} = 1e30
meas tran vhi_{{OUTPUT}} MAX v({{OUTPUT}}) FROM={{T_FROM}} TO={{T_TO}}
