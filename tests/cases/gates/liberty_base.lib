/* Gate case (tests/cases/gates): the reference Liberty for the committed-vs-regenerated
   gate.  Each gated figure below appears once, so that tolerance.tsv can edit it by value. */
library (gate_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.32");
    index_2 ("0.002, 0.032");
  }
  power_lut_template (p2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.32");
    index_2 ("0.002, 0.032");
  }
  cell (gate_case_cell) {
    area : 21.7728;
    cell_leakage_power : 140.2519;
    leakage_power () {
      value : 112.0697;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044103;
      rise_capacitance : 0.0044139;
      rise_capacitance_range (0.0042723, 0.0045809);
      fall_capacitance : 0.0044068;
      fall_capacitance_range (0.0042707, 0.004783);
      max_transition : 0.32;
    }
    pin (Q) {
      direction : output;
      function : "A";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t2x2) {
          index_1 ("0.02, 0.32");
          index_2 ("0.002, 0.032");
          values ("0.030000, 0.201182", "0.218252, 0.320177");
        }
        cell_fall (t2x2) {
          index_1 ("0.02, 0.32");
          index_2 ("0.002, 0.032");
          values ("0.13846, 0.247105", "0.123456, 0.381994");
        }
        rise_transition (t2x2) {
          index_1 ("0.02, 0.32");
          index_2 ("0.002, 0.032");
          values ("0.036213, 0.154612", "0.036247, 0.154528");
        }
        fall_transition (t2x2) {
          index_1 ("0.02, 0.32");
          index_2 ("0.002, 0.032");
          values ("0.041158, 0.130419", "0.041912, 0.131286");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p2x2) {
          index_1 ("0.02, 0.32");
          index_2 ("0.002, 0.032");
          values ("0.001234, 0.002345", "0.001456, 0.002567");
        }
        fall_power (p2x2) {
          index_1 ("0.02, 0.32");
          index_2 ("0.002, 0.032");
          values ("0.001111, 0.002222", "0.001333, 0.002444");
        }
      }
    }
  }
}
