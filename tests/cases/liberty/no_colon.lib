library (no_colon) {
  delay_model : table_lookup;
  cell (c1) {
    area 12;
  }
}
