/*
 Stands in for the library of corner typ_1p20V_25C, so that ed-views finds the corner. It holds no
 cell, and the error cases stop before ed-views reads it.
*/
library (ed_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
}
