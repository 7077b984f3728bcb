library (stage_wchb_typ_1p20V_25C) {
  comment : "skald_wchb_1: figures from a quick ngspice run of its schematic netlist (tests/cases/stage/quick_char.py: kit-inverter-shaped edges at the pins, every output loaded, the neighbours' moves from reset), written for the tests of skald.libcheck; leakage is the power of the VDD rail alone";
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
  lu_table_template (stage_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08");
    index_2 ("0.002, 0.008");
  }
  cell (skald_wchb_1) {
    area : 50.8032;
    cell_leakage_power : 511.1088;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 528.1368;
      when : "!L0&!L1&!RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 445.7592;
      when : "!L0&!L1&RE&!RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 513.7584;
      when : "!L0&!L1&RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 554.298;
      when : "!L0&!L1&RE&RN&!R0&R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 554.298;
      when : "!L0&!L1&RE&RN&R0&!R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 517.494;
      when : "!L0&L1&!RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 521.1456;
      when : "!L0&L1&!RE&RN&!R0&R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 474.3336;
      when : "!L0&L1&RE&RN&!R0&R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 517.494;
      when : "L0&!L1&!RE&RN&!R0&!R1&LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 521.1456;
      when : "L0&!L1&!RE&RN&R0&!R1&!LE";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 474.3336;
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
      capacitance : 0.003908304;
      rise_capacitance : 0.003586368;
      rise_capacitance_range (0.002875508, 0.004296208);
      fall_capacitance : 0.00423024;
      fall_capacitance_range (0.003707483, 0.00474975);
      max_transition : 0.08;
    }
    pin (L1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003909674;
      rise_capacitance : 0.003589645;
      rise_capacitance_range (0.002885108, 0.004296808);
      fall_capacitance : 0.004229704;
      fall_capacitance_range (0.003707483, 0.00474975);
      max_transition : 0.08;
    }
    pin (RE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00768583;
      rise_capacitance : 0.008150133;
      rise_capacitance_range (0.007450467, 0.008500833);
      fall_capacitance : 0.007221527;
      fall_capacitance_range (0.00631555, 0.008125725);
      max_transition : 0.08;
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007757665;
      rise_capacitance : 0.007756214;
      rise_capacitance_range (0.007629, 0.007978025);
      fall_capacitance : 0.007759117;
      fall_capacitance_range (0.007622225, 0.007837667);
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
        cell_rise (stage_2x2) {
          values ("0.1094036, 0.1308031", "0.1391298, 0.1606827");
        }
        rise_transition (stage_2x2) {
          values ("0.05204248, 0.07511809", "0.05275631, 0.07568569");
        }
        cell_fall (stage_2x2) {
          values ("0.1430311, 0.1666316", "0.1699359, 0.1936441");
        }
        fall_transition (stage_2x2) {
          values ("0.04965801, 0.06818543", "0.049894, 0.0683233");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (stage_2x2) {
          values ("0.1242702, 0.1458276", "0.1502683, 0.1718987");
        }
        rise_transition (stage_2x2) {
          values ("0.05211126, 0.07520086", "0.05277056, 0.07563495");
        }
        cell_fall (stage_2x2) {
          values ("0.1329664, 0.1564948", "0.1674573, 0.1911182");
        }
        fall_transition (stage_2x2) {
          values ("0.04964538, 0.06817484", "0.05004947, 0.06835817");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (stage_2x2) {
          values ("0.3409592, 0.3992458", "0.3871861, 0.4449905");
        }
        fall_transition (stage_2x2) {
          values ("0.07565176, 0.09685158", "0.07579797, 0.09693715");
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
        cell_rise (stage_2x2) {
          values ("0.1093931, 0.1307921", "0.1391234, 0.1606761");
        }
        rise_transition (stage_2x2) {
          values ("0.05204001, 0.07511896", "0.05275751, 0.0756921");
        }
        cell_fall (stage_2x2) {
          values ("0.1430303, 0.1666309", "0.169936, 0.1936441");
        }
        fall_transition (stage_2x2) {
          values ("0.04965812, 0.06818575", "0.04989418, 0.06832352");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (stage_2x2) {
          values ("0.1242702, 0.1458277", "0.1502681, 0.1718985");
        }
        rise_transition (stage_2x2) {
          values ("0.05211126, 0.07520086", "0.05277053, 0.07563495");
        }
        cell_fall (stage_2x2) {
          values ("0.1329924, 0.1565213", "0.1674992, 0.1911579");
        }
        fall_transition (stage_2x2) {
          values ("0.04963917, 0.06816536", "0.05003636, 0.06837843");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (stage_2x2) {
          values ("0.3409592, 0.3992458", "0.3871861, 0.4449905");
        }
        fall_transition (stage_2x2) {
          values ("0.07565176, 0.09685158", "0.07579797, 0.09693715");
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
        cell_rise (stage_2x2) {
          values ("0.1837291, 0.2281237", "0.2107372, 0.2551788");
        }
        rise_transition (stage_2x2) {
          values ("0.02567334, 0.04471214", "0.02596098, 0.04485784");
        }
        cell_fall (stage_2x2) {
          values ("0.1621917, 0.2113935", "0.1920005, 0.2413428");
        }
        fall_transition (stage_2x2) {
          values ("0.03142268, 0.05277581", "0.03161731, 0.05289999");
        }
      }
      timing () {
        related_pin : "L1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (stage_2x2) {
          values ("0.1837293, 0.2281239", "0.2107378, 0.2551795");
        }
        rise_transition (stage_2x2) {
          values ("0.0256733, 0.044712", "0.02596108, 0.0448578");
        }
        cell_fall (stage_2x2) {
          values ("0.1621822, 0.2113821", "0.1919962, 0.2413375");
        }
        fall_transition (stage_2x2) {
          values ("0.03142404, 0.052775", "0.03160831, 0.05289275");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (stage_2x2) {
          values ("0.173674, 0.2179931", "0.2082555, 0.2526735");
        }
        rise_transition (stage_2x2) {
          values ("0.02569234, 0.04471105", "0.0261034, 0.04491004");
        }
        cell_fall (stage_2x2) {
          values ("0.1770892, 0.2264572", "0.2031387, 0.2525511");
        }
        fall_transition (stage_2x2) {
          values ("0.03141858, 0.05278803", "0.03164093, 0.05293635");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (stage_2x2) {
          values ("0.3847594, 0.4636638", "0.4310857, 0.5094775");
        }
        rise_transition (stage_2x2) {
          values ("0.02714563, 0.04584533", "0.02749351, 0.04595824");
        }
      }
    }
  }
}
