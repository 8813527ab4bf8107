          let m{{K}} = 0.05*win + ws{{K}}
          let r{{K}} = (tdv + ws{{K}} + $tramp_v)*1.00001
          let c{{K}} = ws{{NEXT}} + 0.099*win
          set e{{K}}_s = "$&m{{K}}"
          set r{{K}}_s = "$&r{{K}}"
          set c{{K}}_s = "$&c{{K}}"
