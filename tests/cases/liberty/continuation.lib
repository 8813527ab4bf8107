library (cont) {
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  values ("0.1, 0.2, 0.3", \
          "0.4, 0.5, 0.6");
  long_attr : \
      42 ;
  after : yes;
}
