library (skald_slow_1p08V_125C) {
  comment : "Skald standard cells for IHP SG13G2; characterized with skald.char (ngspice, input edges shaped as a kit inverter's output); leakage is the power of the VDD rail alone, VDD * I(VDD), input pin currents not counted";
  delay_model : table_lookup;
  technology : cmos;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.003;
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (skald_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
    tree_type : balanced_tree;
  }
  default_operating_conditions : skald_slow_1p08V_125C;
  lu_table_template (skald_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.002, 0.008, 0.032");
  }
  cell (skald_ac2_1) {
    area : 21.7728;
    cell_leakage_power : 590.8419;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 537.5365;
      when : "!A&!P&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 620.1522;
      when : "!A&P&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 627.2359;
      when : "A&!P&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 584.644;
      when : "A&!P&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 584.6407;
      when : "A&P&Q";
      related_pg_pin : VDD;
    }
    statetable ("A P", "IQ") {
      table : "H H : - : H, \
              L - : - : L, \
              H L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038584;
      rise_capacitance : 0.0037793;
      rise_capacitance_range (0.0035039, 0.0043274);
      fall_capacitance : 0.0039375;
      fall_capacitance_range (0.0034929, 0.0043366);
      max_transition : 0.32;
    }
    pin (P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0025974;
      rise_capacitance : 0.0026851;
      rise_capacitance_range (0.0020207, 0.0030379);
      fall_capacitance : 0.0025096;
      fall_capacitance_range (0.0022268, 0.002651);
      max_transition : 0.32;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      state_function : "IQ";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.16649, 0.200959, 0.318362", \
            "0.195321, 0.22972, 0.347363", \
            "0.308969, 0.345317, 0.465721" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.144576, 0.176878, 0.286712", \
            "0.179134, 0.211635, 0.32209", \
            "0.338419, 0.373798, 0.488848" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.055738, 0.09073, 0.237693", \
            "0.056041, 0.090919, 0.237713", \
            "0.06176, 0.09534, 0.239672" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.04871, 0.078269, 0.199053", \
            "0.04889, 0.078344, 0.199", \
            "0.054231, 0.08244, 0.200814" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.155558, 0.18968, 0.306294", \
            "0.187652, 0.221834, 0.339092", \
            "0.315337, 0.351896, 0.472321" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.05575, 0.090764, 0.237707", \
            "0.056246, 0.091063, 0.23774", \
            "0.063446, 0.096118, 0.239776" \
          );
        }
      }
    }
  }
  cell (skald_buf_2) {
    area : 12.096;
    cell_leakage_power : 873.4365;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1060.196;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 686.677;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0045264;
      rise_capacitance : 0.0045253;
      rise_capacitance_range (0.0045253, 0.0045253);
      fall_capacitance : 0.0045275;
      fall_capacitance_range (0.0045275, 0.0045275);
      max_transition : 0.32;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.103119, 0.12036, 0.175752", \
            "0.135491, 0.152802, 0.208241", \
            "0.238171, 0.258502, 0.315903" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.110605, 0.128065, 0.178988", \
            "0.13886, 0.156253, 0.207317", \
            "0.240021, 0.259653, 0.313337" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.030532, 0.047055, 0.117858", \
            "0.031733, 0.047907, 0.11807", \
            "0.044113, 0.05818, 0.122393" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.031601, 0.045784, 0.101524", \
            "0.032112, 0.046213, 0.101655", \
            "0.042582, 0.055308, 0.106908" \
          );
        }
      }
    }
  }
  cell (skald_c2_1) {
    area : 21.7728;
    cell_leakage_power : 680.6893;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 549.0655;
      when : "!A&!B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 623.1816;
      when : "!A&B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 797.796;
      when : "!A&B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 635.7452;
      when : "A&!B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 994.1843;
      when : "A&!B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 484.1629;
      when : "A&B&Q";
      related_pg_pin : VDD;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
              H H : - : H, \
              L H : - : N, \
              H L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0042091;
      rise_capacitance : 0.0042116;
      rise_capacitance_range (0.004079, 0.0043792);
      fall_capacitance : 0.0042066;
      fall_capacitance_range (0.0040771, 0.0045709);
      max_transition : 0.32;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0042722;
      rise_capacitance : 0.0044593;
      rise_capacitance_range (0.0037217, 0.0054053);
      fall_capacitance : 0.0040851;
      fall_capacitance_range (0.0034011, 0.005435);
      max_transition : 0.32;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      state_function : "IQ";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.162943, 0.197537, 0.315289", \
            "0.192815, 0.227364, 0.345185", \
            "0.307919, 0.34444, 0.464858" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.213022, 0.254012, 0.381453", \
            "0.240357, 0.281336, 0.409", \
            "0.368573, 0.411562, 0.543549" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.056157, 0.091115, 0.23797", \
            "0.056364, 0.091166, 0.237797", \
            "0.062004, 0.095462, 0.239501" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.060538, 0.091458, 0.213331", \
            "0.060539, 0.091446, 0.213251", \
            "0.063669, 0.09408, 0.214503" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.170939, 0.205807, 0.323359", \
            "0.201559, 0.236223, 0.354205", \
            "0.328913, 0.36575, 0.486663" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.210909, 0.251671, 0.377889", \
            "0.239148, 0.279955, 0.407131", \
            "0.400589, 0.443749, 0.576201" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.056269, 0.091223, 0.238115", \
            "0.056502, 0.091289, 0.23792", \
            "0.063356, 0.096245, 0.239914" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.060604, 0.091539, 0.213451", \
            "0.060577, 0.091485, 0.213294", \
            "0.064064, 0.094383, 0.214671" \
          );
        }
      }
    }
  }
  cell (skald_inv_1) {
    area : 7.2576;
    cell_leakage_power : 301.8908;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 133.0096;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 470.772;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0050008;
      rise_capacitance : 0.0049995;
      rise_capacitance_range (0.0049995, 0.0049995);
      fall_capacitance : 0.0050021;
      fall_capacitance_range (0.0050021, 0.0050021);
      max_transition : 0.32;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.040718, 0.067887, 0.172177", \
            "0.065114, 0.095706, 0.201777", \
            "0.126692, 0.187123, 0.334061" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.038444, 0.061685, 0.150234", \
            "0.063852, 0.092721, 0.185553", \
            "0.125944, 0.183029, 0.321722" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.031537, 0.068214, 0.2162", \
            "0.040747, 0.073597, 0.216845", \
            "0.092916, 0.13167, 0.260033" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.025443, 0.054436, 0.172129", \
            "0.036637, 0.06338, 0.174707", \
            "0.08535, 0.120629, 0.230339" \
          );
        }
      }
    }
  }
  cell (skald_inv_2) {
    area : 9.6768;
    cell_leakage_power : 603.6211;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 265.721;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 941.5213;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0090169;
      rise_capacitance : 0.0090144;
      rise_capacitance_range (0.0090144, 0.0090144);
      fall_capacitance : 0.0090194;
      fall_capacitance_range (0.0090194, 0.0090194);
      max_transition : 0.32;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.031427, 0.045768, 0.098793", \
            "0.05306, 0.071347, 0.127841", \
            "0.09983, 0.140324, 0.238605" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.030232, 0.042761, 0.087866", \
            "0.052088, 0.069694, 0.12155", \
            "0.100837, 0.138614, 0.231748" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.020271, 0.038633, 0.112282", \
            "0.031041, 0.047013, 0.115095", \
            "0.076798, 0.101539, 0.170988" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0167, 0.031034, 0.089393", \
            "0.028071, 0.041961, 0.095796", \
            "0.07069, 0.093446, 0.155431" \
          );
        }
      }
    }
  }
  cell (skald_inv_4) {
    area : 14.5152;
    cell_leakage_power : 1207.206;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 531.3784;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1883.034;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.016874;
      rise_capacitance : 0.0168651;
      rise_capacitance_range (0.0168651, 0.0168651);
      fall_capacitance : 0.0168829;
      fall_capacitance_range (0.0168829, 0.0168829);
      max_transition : 0.32;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.027649, 0.035215, 0.062638", \
            "0.047632, 0.058273, 0.090265", \
            "0.087464, 0.112105, 0.177766" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.026824, 0.033524, 0.057115", \
            "0.04682, 0.057128, 0.087601", \
            "0.089305, 0.112215, 0.17407" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.016239, 0.025308, 0.061969", \
            "0.027399, 0.03552, 0.067997", \
            "0.069601, 0.084688, 0.125924" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.013444, 0.020662, 0.049524", \
            "0.024811, 0.032042, 0.059053", \
            "0.06416, 0.077973, 0.115628" \
          );
        }
      }
    }
  }
  cell (skald_or4_1) {
    area : 21.7728;
    cell_leakage_power : 536.1197;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 834.5538;
      when : "!A&!B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1010.786;
      when : "!A&!B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 856.696;
      when : "!A&!B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 694.076;
      when : "!A&!B&C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 699.7039;
      when : "!A&B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 532.3374;
      when : "!A&B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 529.6223;
      when : "!A&B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 494.1054;
      when : "!A&B&C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 570.47;
      when : "A&!B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 365.4688;
      when : "A&!B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 362.38;
      when : "A&!B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 326.1654;
      when : "A&!B&C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 358.9002;
      when : "A&B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 319.7243;
      when : "A&B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 319.9932;
      when : "A&B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 302.9324;
      when : "A&B&C&D";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0028385;
      rise_capacitance : 0.0029203;
      rise_capacitance_range (0.0025967, 0.0040634);
      fall_capacitance : 0.0027567;
      fall_capacitance_range (0.0024098, 0.0040561);
      max_transition : 0.32;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0028481;
      rise_capacitance : 0.002975;
      rise_capacitance_range (0.0025622, 0.0037561);
      fall_capacitance : 0.0027211;
      fall_capacitance_range (0.0023966, 0.0037679);
      max_transition : 0.32;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00317;
      rise_capacitance : 0.0032389;
      rise_capacitance_range (0.0027783, 0.0039511);
      fall_capacitance : 0.0031011;
      fall_capacitance_range (0.0026219, 0.003978);
      max_transition : 0.32;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0031465;
      rise_capacitance : 0.0031178;
      rise_capacitance_range (0.0030115, 0.0037156);
      fall_capacitance : 0.0031752;
      fall_capacitance_range (0.0030121, 0.0037559);
      max_transition : 0.32;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A+B+C+D";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.114731, 0.144148, 0.249683", \
            "0.147874, 0.177312, 0.283051", \
            "0.252567, 0.284538, 0.391081" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.294307, 0.342092, 0.465863", \
            "0.307156, 0.354874, 0.478589", \
            "0.395988, 0.444241, 0.568943" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0383, 0.072659, 0.218759", \
            "0.039158, 0.073091, 0.218805", \
            "0.048743, 0.079226, 0.220415" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.078683, 0.112213, 0.224054", \
            "0.078692, 0.112237, 0.224079", \
            "0.081687, 0.115025, 0.226278" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.123171, 0.152887, 0.258912", \
            "0.15717, 0.186889, 0.293055", \
            "0.268464, 0.300385, 0.407162" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.327886, 0.375633, 0.49938", \
            "0.345025, 0.392738, 0.516453", \
            "0.428233, 0.476673, 0.601413" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.039297, 0.073484, 0.21934", \
            "0.039942, 0.073812, 0.219382", \
            "0.048489, 0.079208, 0.220744" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.078683, 0.112221, 0.224058", \
            "0.078695, 0.112242, 0.224078", \
            "0.08138, 0.114713, 0.22583" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.129837, 0.160116, 0.266968", \
            "0.164039, 0.194272, 0.301221", \
            "0.280431, 0.31261, 0.42001" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.348745, 0.396511, 0.520268", \
            "0.367743, 0.415466, 0.53919", \
            "0.445677, 0.49394, 0.618459" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.040642, 0.074793, 0.220482", \
            "0.041116, 0.074995, 0.220474", \
            "0.048998, 0.079869, 0.221613" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.078683, 0.112219, 0.224058", \
            "0.078698, 0.112235, 0.224077", \
            "0.080668, 0.114079, 0.225411" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.132677, 0.163679, 0.271773", \
            "0.167428, 0.198289, 0.306376", \
            "0.288151, 0.320752, 0.429025" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.354974, 0.402747, 0.526501", \
            "0.375706, 0.423433, 0.547158", \
            "0.45109, 0.499185, 0.62346" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.042105, 0.076386, 0.222179", \
            "0.042378, 0.076408, 0.222064", \
            "0.049848, 0.080865, 0.222862" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.078684, 0.112219, 0.224062", \
            "0.078698, 0.112234, 0.224078", \
            "0.080079, 0.113539, 0.225028" \
          );
        }
      }
    }
  }
  cell (skald_san2_1) {
    area : 154.8288;
    cell_leakage_power : 4348.283;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 4554.382;
      when : "!A0&!A1&!B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4702.59;
      when : "!A0&!A1&!B0&B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4240.717;
      when : "!A0&!A1&!B0&B1&!Z0&Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4177.31;
      when : "!A0&!A1&!B0&B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4702.59;
      when : "!A0&!A1&B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4209.014;
      when : "!A0&!A1&B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4727.743;
      when : "!A0&A1&!B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4449.676;
      when : "!A0&A1&!B0&!B1&!Z0&Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4386.269;
      when : "!A0&A1&!B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4013.766;
      when : "!A0&A1&!B0&B1&!Z0&Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3950.359;
      when : "!A0&A1&B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4727.743;
      when : "A0&!A1&!B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4417.972;
      when : "A0&!A1&!B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3950.348;
      when : "A0&!A1&!B0&B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4013.766;
      when : "A0&!A1&B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    statetable ("A0 A1 B0 B1", "IZ0 IZ1") {
      table : "L L L L : - - : L L, \
              L L L H : - - : N N, \
              L L H - : - - : N N, \
              L H L L : - - : N N, \
              L H L H : - - : N H, \
              L H H L : - - : H N, \
              L H H H : - - : N N, \
              H L L L : - - : N N, \
              H L L H : - - : H N, \
              H L H L : - - : H N, \
              H L H H : - - : N N, \
              H H - - : - - : N N";
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0079413;
      rise_capacitance : 0.007928;
      rise_capacitance_range (0.0078041, 0.0080774);
      fall_capacitance : 0.0079547;
      fall_capacitance_range (0.0077697, 0.008237);
      max_transition : 0.32;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0080028;
      rise_capacitance : 0.0080521;
      rise_capacitance_range (0.0078348, 0.008205);
      fall_capacitance : 0.0079536;
      fall_capacitance_range (0.0077697, 0.0082573);
      max_transition : 0.32;
    }
    pin (B0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146019;
      rise_capacitance : 0.0146581;
      rise_capacitance_range (0.0135231, 0.0164844);
      fall_capacitance : 0.0145456;
      fall_capacitance_range (0.0132088, 0.0166676);
      max_transition : 0.32;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.014385;
      rise_capacitance : 0.0144615;
      rise_capacitance_range (0.0135171, 0.0157367);
      fall_capacitance : 0.0143086;
      fall_capacitance_range (0.0131783, 0.0157296);
      max_transition : 0.32;
    }
    pin (Z0) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_node : "IZ0";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.373501, 0.404336, 0.51176", \
            "0.402963, 0.433799, 0.541222", \
            "0.519756, 0.550586, 0.65801" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.602125, 0.651927, 0.800932", \
            "0.629353, 0.679156, 0.828165", \
            "0.758435, 0.808236, 0.957253" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.05704, 0.090546, 0.232707", \
            "0.057061, 0.090557, 0.23271", \
            "0.057058, 0.090553, 0.232709" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.093215, 0.133925, 0.290143", \
            "0.093219, 0.133927, 0.290146", \
            "0.093197, 0.133918, 0.290143" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.385669, 0.417822, 0.526207", \
            "0.415485, 0.447639, 0.556022", \
            "0.532956, 0.565107, 0.673495" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.640603, 0.6945, 0.850766", \
            "0.667843, 0.721739, 0.878009", \
            "0.796996, 0.850887, 1.007158" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.059972, 0.092875, 0.233039", \
            "0.060001, 0.092883, 0.233042", \
            "0.060006, 0.092894, 0.233041" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.101042, 0.143058, 0.298852", \
            "0.101045, 0.143063, 0.298853", \
            "0.101017, 0.143048, 0.298849" \
          );
        }
      }
      timing () {
        related_pin : "B0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.38171, 0.412557, 0.52005", \
            "0.412053, 0.442897, 0.550378", \
            "0.541681, 0.572507, 0.679929" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.600236, 0.650059, 0.79909", \
            "0.628361, 0.678179, 0.827213", \
            "0.791438, 0.841251, 0.990289" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.057045, 0.090554, 0.23272", \
            "0.057068, 0.090565, 0.23272", \
            "0.057103, 0.090586, 0.232732" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.093201, 0.133922, 0.290149", \
            "0.093209, 0.133932, 0.290152", \
            "0.093203, 0.133933, 0.290163" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.387029, 0.417972, 0.525323", \
            "0.417122, 0.448062, 0.555404", \
            "0.546848, 0.577776, 0.6851" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.610609, 0.660428, 0.809549", \
            "0.6383, 0.688118, 0.837245", \
            "0.801226, 0.851039, 1.000167" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.057025, 0.090384, 0.232322", \
            "0.057048, 0.090395, 0.232327", \
            "0.05708, 0.090423, 0.232343" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.093179, 0.133888, 0.290091", \
            "0.093186, 0.133901, 0.290099", \
            "0.093175, 0.133897, 0.290103" \
          );
        }
      }
    }
    pin (Z1) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_node : "IZ1";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.37357, 0.40437, 0.511771", \
            "0.403033, 0.433833, 0.541233", \
            "0.519825, 0.550619, 0.65802" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.599371, 0.649034, 0.797833", \
            "0.626598, 0.676261, 0.825064", \
            "0.755671, 0.805332, 0.954143" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.056934, 0.090454, 0.232689", \
            "0.056956, 0.090465, 0.232692", \
            "0.056953, 0.090463, 0.232691" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.092775, 0.133507, 0.289855", \
            "0.092779, 0.133516, 0.289858", \
            "0.092762, 0.133503, 0.289857" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.3818, 0.41261, 0.520081", \
            "0.41214, 0.442948, 0.550407", \
            "0.541756, 0.572546, 0.679946" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.597528, 0.647213, 0.796039", \
            "0.625641, 0.675322, 0.824151", \
            "0.788697, 0.838372, 0.987205" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.056941, 0.090463, 0.232704", \
            "0.056962, 0.090475, 0.232703", \
            "0.056997, 0.090496, 0.232715" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.092763, 0.133506, 0.289862", \
            "0.092775, 0.133511, 0.289863", \
            "0.092766, 0.133516, 0.289874" \
          );
        }
      }
    }
  }
  cell (skald_tiehi_1) {
    area : 7.2576;
    cell_leakage_power : 5.9332;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
      max_capacitance : 0.032;
    }
  }
  cell (skald_tielo_1) {
    area : 7.2576;
    cell_leakage_power : 4.0611;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
      max_capacitance : 0.032;
    }
  }
  cell (skald_fill_1) {
    area : 2.4192;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (skald_fill_2) {
    area : 4.8384;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (skald_fill_4) {
    area : 9.6768;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (skald_tap_1) {
    area : 4.8384;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
