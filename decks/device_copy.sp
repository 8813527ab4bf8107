  let id_{{K}} = {$dcplot}.id_{{K}}
  let is_{{K}} = {$dcplot}.is_{{K}}
