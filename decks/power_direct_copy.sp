let q_{{SUPPLY}} = {$tplot}.q_{{SUPPLY}}
let i0_{{SUPPLY}} = {$tplot}.i0_{{SUPPLY}}
let i1_{{SUPPLY}} = {$tplot}.i1_{{SUPPLY}}
