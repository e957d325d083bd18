/*
 vw_stage for the views tests. Pin Y has its cell_rise and its cell_fall in two timing groups,
 the combinational group with cell_fall first; rise_first.lib holds them the other way round. At
 the nominal point of template.toml (slew 0.3 ns, load 0.002 pF) the rise of Y is 0.4 ns and the
 fall 0.08 ns.
*/
library (vw_typ) {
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
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.004");
  }
  power_lut_template (vw_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.004");
  }
  lu_table_template (vw_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  cell (vw_stage) {
    area : 14.5152;
    cell_leakage_power : 12.5;
    leakage_power () {
      value : 12.5;
      when : "PC & A & !A_N & Y & !Y_N";
    }
    /*
     PC to Y rise: from vector 4 (A=1 A_N=0 PC=0, Y=0 Y_N=0), slowest at 4 of 4 points
     PC to Y fall: from vector 6 (A=0 A_N=0 PC=1, Y=1 Y_N=0), slowest at 4 of 4 points
    */
    pin (A) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (vw_constraint) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        fall_constraint (vw_constraint) {
          values ("0.18, 0.22", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (vw_constraint) {
          values ("-0.1, -0.2", "-0.3, -0.4");
        }
        fall_constraint (vw_constraint) {
          values ("0.04, 0.06", "0.05, 0.05");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (vw_constraint) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        fall_constraint (vw_constraint) {
          values ("0.01, 0.03", "0.02, 0.02");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      state_function : "IQ & PC";
      timing () {
        related_pin : "PC";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_fall (vw_delay) {
          values ("0.05, 0.11", "0.07, 0.13");
        }
        fall_transition (vw_delay) {
          values ("0.03, 0.06", "0.05, 0.08");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (vw_delay) {
          values ("0.2, 0.5", "0.4, 0.7");
        }
        rise_transition (vw_delay) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (vw_energy) {
          values ("-0.001, -0.001", "-0.001, -0.001");
        }
        fall_power (vw_energy) {
          values ("0.0012, 0.0012", "0.0012, 0.0012");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      state_function : "!IQ & PC";
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (vw_delay) {
          values ("0.25, 0.55", "0.45, 0.75");
        }
        rise_transition (vw_delay) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (vw_energy) {
          values ("0.0005, 0.0005", "0.0005, 0.0005");
        }
        fall_power (vw_energy) {
          values ("0.0004, 0.0004", "0.0004, 0.0004");
        }
      }
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    statetable ("PC A A_N", "IQ") {
      table : "R H L : - : H, \
R L H : - : L, \
R L L : - : X, \
R H H : - : X, \
~R - - : - : N";
    }
  }
}
