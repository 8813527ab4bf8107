          * {{PIN}}: {{LEVEL_FROM}} -> {{LEVEL_TO}} at edge {{EDGE_FIRST}}, {{EDGE_BACK}}
          let pv1 = {{LEVEL_FROM}}*{{LEVEL_VECTOR}}
          let pv2 = {{LEVEL_TO}}*{{LEVEL_VECTOR}}
          let pdel = tdv + {{EDGE_START}}
          let pwid = {{EDGE_SPAN_TIME}} - $tramp_v
          let pper = 1000*win
          set pv1_s = "$&pv1"
          set pv2_s = "$&pv2"
          set pdel_s = "$&pdel"
          set pwid_s = "$&pwid"
          set pper_s = "$&pper"
          alter @V_{{PIN}}[pulse] = [ $pv1_s $pv2_s $pdel_s $tramp_v $tramp_v $pwid_s $pper_s ]
