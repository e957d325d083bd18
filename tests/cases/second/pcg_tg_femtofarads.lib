/*
 EN at 2.5 in a library whose capacitance unit is the fF
*/
library (pcg_tg_case) {
  capacitive_load_unit (1,ff);
  cell (ed_pcg_tg) {
    pin (PC_IN) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (EN) {
      direction : input;
      capacitance : 2.5;
    }
  }
}
