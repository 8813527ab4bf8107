              let {{NAME}}[p] = {$tplot}.{{NAME}}
