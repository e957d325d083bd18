library (unclosed_paren) {
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2";
  }
}
