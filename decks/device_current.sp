  let id_{{K}} = i(vd_{{K}})
  let is_{{K}} = i(vs_{{K}})
