  setplot $opplot
  let id_now = i(vd_{{K}})
  let is_now = i(vs_{{K}})
  setplot $resplot
  let id_{{K}}[p] = {$opplot}.id_now
  let is_{{K}}[p] = {$opplot}.is_now
