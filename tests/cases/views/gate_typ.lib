/*
 vw_gate for the views tests, in the form that ed-char writes for a clock gate: a function and
 combinational arcs on the switch's own loads. The nominal point, a slew of 1.5 ns and 50 fF,
 lies on the last row, four ninths of the way from the first load to the second. gate_typ.lib holds the typical numbers.
*/
library (vw_gate_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (vw_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.5");
    index_2 ("0.01, 0.1");
  }
  cell (vw_gate) {
    area : 14.5152;
    cell_leakage_power : 20;
    leakage_power () {
      value : 10;
      when : "!EN & !PC_IN";
    }
    leakage_power () {
      value : 30;
      when : "EN & PC_IN";
    }
    pin (PC_IN) {
      direction : input;
      capacitance : 0.0042;
    }
    pin (PC_OUT) {
      direction : output;
      capacitance : 0.0061;
      max_capacitance : 0.1;
      function : "PC_IN & EN";
      timing () {
        related_pin : "PC_IN";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.01, 0.05", "0.02, 0.1");
        }
        cell_fall (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.01, 0.05", "0.03, 0.09");
        }
        rise_transition (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "1.5, 1.6");
        }
        fall_transition (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "1.5, 1.6");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "-0.3, -0.1");
        }
        cell_fall (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.5, 1.0", "1.2, 2.0");
        }
        rise_transition (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "1.5, 1.6");
        }
        fall_transition (vw_delay) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "1.5, 1.6");
        }
      }
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0025;
    }
  }
}
