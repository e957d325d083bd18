library (short_table) {
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (c1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t2x2) {
          values ("1, 2", "3");
        }
      }
    }
  }
}
