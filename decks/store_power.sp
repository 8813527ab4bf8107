      let {{NAME}}[$q_s] = {$tplot}.{{NAME}}
