/*
 vw_switch for the views tests, in the form that ed-char writes for a switch: the capacitance of
 each pin and the leakage states, and no function or timing. switch_typ.lib holds other numbers.
*/
library (vw_switch_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (vw_switch) {
    area : 14.5152;
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!EN & !PC_IN & !PC_OUT";
    }
    leakage_power () {
      value : 200;
      when : "EN & PC_IN & PC_OUT";
    }
    /*
     capacitance of PC_IN: a ramp from 0 to vdd with !EN & !PC_OUT held
    */
    pin (PC_IN) {
      direction : input;
      capacitance : 0.0046;
    }
    pin (PC_OUT) {
      direction : output;
      capacitance : 0.0033;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0024;
    }
  }
}
