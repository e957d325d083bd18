/*
 EN at 2.775 fF, 11% above the stand-in's 2.5 fF
*/
library (pcg_tg_case) {
  capacitive_load_unit (1,pf);
  cell (ed_pcg_tg) {
    pin (PC_IN) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002775;
    }
  }
}
