library (missing_template) {
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
  }
  cell (c1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t3) {
          index_1 ("0.1, 0.2, 0.3");
          values ("1, 2, 3");
        }
      }
    }
  }
}
