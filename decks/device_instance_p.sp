Vd_{{K}} dr_{{K}} dneg 0
X{{K}} dr_{{K}} gneg sr_{{K}} 0 {{MODEL}} w={{W}} l={{L}}
Vs_{{K}} 0 sr_{{K}} 0
