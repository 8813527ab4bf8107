Vd_{{K}} d dr_{{K}} 0
X{{K}} dr_{{K}} 0 sr_{{K}} 0 {{MODEL}} w={{W}} l={{L}}{{GEOMETRY}}
Vs_{{K}} sr_{{K}} 0 0
