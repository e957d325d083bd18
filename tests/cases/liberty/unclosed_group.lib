/* a cell group that is never closed */
library (unclosed_group) {
  delay_model : table_lookup;
  cell (c1) {
    area : 1;
}
