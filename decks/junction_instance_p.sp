Vd_{{K}} dr_{{K}} dneg 0
X{{K}} dr_{{K}} 0 sr_{{K}} 0 {{MODEL}} w={{W}} l={{L}}{{GEOMETRY}}
Vs_{{K}} 0 sr_{{K}} 0
