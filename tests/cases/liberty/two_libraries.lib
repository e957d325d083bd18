library (first) {
  delay_model : table_lookup;
}

library (second) {
  delay_model : table_lookup;
}
