library (stage_wchb_typ_1p20V_25C) {
  comment : "syn_wchb: figures from a quick ngspice run of its schematic netlist (tests/cases/stage/quick_char.py: kit-inverter-shaped edges at the pins, every output loaded, the neighbours' moves from reset), written for the tests of skald.libcheck; leakage is the power of the VDD rail alone";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (stage_1x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.08");
    index_2 ("0.002, 0.008");
  }
  cell (syn_wchb) {
    area : 50.8032;
    cell_leakage_power : 444.0479;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 453.5088;
      when : "!L0&!L1&!RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 397.872;
      when : "!L0&!L1&RE&!RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 439.1304;
      when : "!L0&!L1&RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 489.0864;
      when : "!L0&!L1&RE&RN&!R0&R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 489.0852;
      when : "!L0&!L1&RE&RN&R0&!R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 442.866;
      when : "!L0&L1&!RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 455.934;
      when : "!L0&L1&!RE&RN&!R0&R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 409.122;
      when : "!L0&L1&RE&RN&!R0&R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 442.866;
      when : "L0&!L1&!RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 455.934;
      when : "L0&!L1&!RE&RN&R0&!R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 409.122;
      when : "L0&!L1&RE&RN&R0&!R1&!LE";
      related_pg_pin : VDD;
    }
    statetable ("L0 L1 RE RN", "IR0 IR1") {
      table : "L L L H : - - : L L, \
              L L H H : - - : N N, \
              L H L H : - - : L N, \
              L H H H : - - : N H, \
              H L L H : - - : N L, \
              H L H H : - - : H N, \
              H H L H : - - : N N, \
              H H H H : - - : H H, \
              - - - L : - - : L L";
    }
    pin (L0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003917186;
      rise_capacitance : 0.003595265;
      rise_capacitance_range (0.002894358, 0.0042962);
      fall_capacitance : 0.004239108;
      fall_capacitance_range (0.003728392, 0.004749725);
      max_transition : 0.08;
    }
    pin (L1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003916422;
      rise_capacitance : 0.003597421;
      rise_capacitance_range (0.00289835, 0.004296808);
      fall_capacitance : 0.004235423;
      fall_capacitance_range (0.003713933, 0.004749725);
      max_transition : 0.08;
    }
    pin (RE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007700075;
      rise_capacitance : 0.008160523;
      rise_capacitance_range (0.007483592, 0.00850075);
      fall_capacitance : 0.007239627;
      fall_capacitance_range (0.006348642, 0.00812565);
      max_transition : 0.08;
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004569793;
      rise_capacitance : 0.004563739;
      rise_capacitance_range (0.004458533, 0.004774075);
      fall_capacitance : 0.004575847;
      fall_capacitance_range (0.004457867, 0.004635317);
      max_transition : 0.08;
    }
    pin (R0) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_node : "IR0";
      max_capacitance : 0.008;
      timing () {
        related_pin : "L0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.1356945, 0.1570764");
        }
        rise_transition (stage_1x2) {
          values ("0.05223154, 0.07528486");
        }
        cell_fall (stage_1x2) {
          values ("0.1657424, 0.1891393");
        }
        fall_transition (stage_1x2) {
          values ("0.04923833, 0.06764433");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.1468408, 0.1683059");
        }
        rise_transition (stage_1x2) {
          values ("0.05219192, 0.07522458");
        }
        cell_fall (stage_1x2) {
          values ("0.1634155, 0.1867652");
        }
        fall_transition (stage_1x2) {
          values ("0.04927856, 0.06768413");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (stage_1x2) {
          values ("0.3750288, 0.4318994");
        }
        fall_transition (stage_1x2) {
          values ("0.07402472, 0.09506193");
        }
      }
    }
    pin (R1) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_node : "IR1";
      max_capacitance : 0.008;
      timing () {
        related_pin : "L1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.135688, 0.1570699");
        }
        rise_transition (stage_1x2) {
          values ("0.05223111, 0.07528056");
        }
        cell_fall (stage_1x2) {
          values ("0.1657424, 0.1891393");
        }
        fall_transition (stage_1x2) {
          values ("0.0492385, 0.06764454");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.1468406, 0.1683056");
        }
        rise_transition (stage_1x2) {
          values ("0.05219188, 0.0752247");
        }
        cell_fall (stage_1x2) {
          values ("0.1634601, 0.1868056");
        }
        fall_transition (stage_1x2) {
          values ("0.04924514, 0.06769337");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (stage_1x2) {
          values ("0.3750288, 0.4318994");
        }
        fall_transition (stage_1x2) {
          values ("0.07402472, 0.09506193");
        }
      }
    }
    pin (LE) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      state_function : "!(IR0+IR1)";
      max_capacitance : 0.008;
      timing () {
        related_pin : "L0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.2063943, 0.2505458");
        }
        rise_transition (stage_1x2) {
          values ("0.02599831, 0.04484064");
        }
        cell_fall (stage_1x2) {
          values ("0.1884349, 0.2376523");
        }
        fall_transition (stage_1x2) {
          values ("0.03163007, 0.0529125");
        }
      }
      timing () {
        related_pin : "L1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.2063949, 0.2505464");
        }
        rise_transition (stage_1x2) {
          values ("0.02599837, 0.04484059");
        }
        cell_fall (stage_1x2) {
          values ("0.1884289, 0.2376464");
        }
        fall_transition (stage_1x2) {
          values ("0.03162943, 0.0529129");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.2040647, 0.2481851");
        }
        rise_transition (stage_1x2) {
          values ("0.0259452, 0.04483147");
        }
        cell_fall (stage_1x2) {
          values ("0.199598, 0.2488793");
        }
        fall_transition (stage_1x2) {
          values ("0.03164881, 0.05288047");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (stage_1x2) {
          values ("0.418587, 0.4960715");
        }
        rise_transition (stage_1x2) {
          values ("0.02731998, 0.04592252");
        }
      }
    }
  }
}
