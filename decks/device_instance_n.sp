Vd_{{K}} d dr_{{K}} 0
X{{K}} dr_{{K}} g sr_{{K}} 0 {{MODEL}} w={{W}} l={{L}}
Vs_{{K}} sr_{{K}} 0 0
