      * min_pulse_width: the larger of the two output directions
      let q = (iv*{{NTEMP}} + it)*{{NRELATED}} + ir
      set q_s = "$&q"
      let wbest = {{FIRST}}
      if {{SECOND}} > {{FIRST}}
        let wbest = {{SECOND}}
      end
      let stbest = st_{{FIRST}}
      if st_{{SECOND}} > st_{{FIRST}}
        let stbest = st_{{SECOND}}
      end
      setplot $mpwplot
      let w_index[$q_s] = $q_s
      let min_pulse_width[$q_s] = {$resplot}.wbest
      let status__min_pulse_width[$q_s] = {$resplot}.stbest
      setplot $resplot
