library (skald_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.003;
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (skald_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
    tree_type : balanced_tree;
  }
  default_operating_conditions : skald_typ_1p20V_25C;
  lu_table_template (skald_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.002, 0.008, 0.032");
  }
  cell (skald_ac2_1) {
    area : 21.7728;
    cell_leakage_power : 103.8923;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 107.8842;
      when : "!A&!P&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 120.1956;
      when : "!A&P&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 103.84;
      when : "A&!P&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 93.7709;
      when : "A&!P&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 93.7709;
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
      capacitance : 0.0040262;
      rise_capacitance : 0.0039461;
      rise_capacitance_range (0.0036625, 0.0045083);
      fall_capacitance : 0.0041063;
      fall_capacitance_range (0.0036513, 0.0045181);
      max_transition : 0.32;
    }
    pin (P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002657;
      rise_capacitance : 0.0027489;
      rise_capacitance_range (0.0020241, 0.0031244);
      fall_capacitance : 0.002565;
      fall_capacitance_range (0.0022355, 0.0027298);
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
            "0.106188, 0.128751, 0.205359", \
            "0.135393, 0.158085, 0.235097", \
            "0.228837, 0.253826, 0.334023" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.095748, 0.116481, 0.185297", \
            "0.134185, 0.155267, 0.224871", \
            "0.275147, 0.299668, 0.375192" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036047, 0.058834, 0.154517", \
            "0.036964, 0.059457, 0.154693", \
            "0.043, 0.064367, 0.157205" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.031124, 0.049299, 0.123024", \
            "0.031857, 0.049781, 0.12311", \
            "0.037608, 0.054767, 0.126148" \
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
            "0.099918, 0.122292, 0.198448", \
            "0.134541, 0.157129, 0.233972", \
            "0.242804, 0.268203, 0.348605" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036078, 0.058865, 0.154526", \
            "0.037352, 0.059691, 0.154743", \
            "0.044874, 0.065246, 0.157205" \
          );
        }
      }
    }
  }
  cell (skald_buf_2) {
    area : 12.096;
    cell_leakage_power : 162.333;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 193.9284;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 130.7376;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0046944;
      rise_capacitance : 0.0046924;
      rise_capacitance_range (0.0046924, 0.0046924);
      fall_capacitance : 0.0046964;
      fall_capacitance_range (0.0046964, 0.0046964);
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
            "0.06737, 0.078411, 0.113884", \
            "0.098645, 0.11004, 0.145696", \
            "0.172439, 0.186952, 0.225045" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.073614, 0.084568, 0.11591", \
            "0.101996, 0.113105, 0.144783", \
            "0.174861, 0.188462, 0.223285" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.019556, 0.030248, 0.076005", \
            "0.021877, 0.03195, 0.076575", \
            "0.033517, 0.042507, 0.081482" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.020114, 0.028792, 0.062336", \
            "0.021495, 0.029947, 0.062899", \
            "0.032402, 0.040029, 0.069482" \
          );
        }
      }
    }
  }
  cell (skald_c2_1) {
    area : 21.7728;
    cell_leakage_power : 119.3104;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 147.2268;
      when : "!A&!B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 130.5144;
      when : "!A&B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 141.8532;
      when : "!A&B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 132.8652;
      when : "A&!B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 101.513;
      when : "A&!B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 61.8898;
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
      capacitance : 0.0044103;
      rise_capacitance : 0.0044139;
      rise_capacitance_range (0.0042723, 0.0045809);
      fall_capacitance : 0.0044068;
      fall_capacitance_range (0.0042707, 0.004783);
      max_transition : 0.32;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0044182;
      rise_capacitance : 0.0046172;
      rise_capacitance_range (0.0038165, 0.0056188);
      fall_capacitance : 0.0042191;
      fall_capacitance_range (0.0034883, 0.005658);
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
            "0.103635, 0.126246, 0.20298", \
            "0.13352, 0.156276, 0.233322", \
            "0.22757, 0.252662, 0.332841" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.139547, 0.166287, 0.248223", \
            "0.168338, 0.195179, 0.277576", \
            "0.283815, 0.313303, 0.401297" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036226, 0.058992, 0.154609", \
            "0.037072, 0.059523, 0.154671", \
            "0.043163, 0.064433, 0.157043" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.039228, 0.058654, 0.133977", \
            "0.039459, 0.058814, 0.133981", \
            "0.043397, 0.062527, 0.13646" \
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
            "0.109273, 0.132042, 0.208761", \
            "0.142977, 0.165771, 0.242984", \
            "0.25083, 0.276337, 0.35697" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.138245, 0.16488, 0.246156", \
            "0.17367, 0.200412, 0.282699", \
            "0.324618, 0.354451, 0.442969" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036311, 0.059076, 0.154714", \
            "0.037337, 0.059707, 0.154759", \
            "0.04475, 0.065257, 0.157314" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.039266, 0.058703, 0.134051", \
            "0.039558, 0.058902, 0.134006", \
            "0.043837, 0.062735, 0.136454" \
          );
        }
      }
    }
  }
  cell (skald_inv_1) {
    area : 7.2576;
    cell_leakage_power : 47.3768;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 40.6588;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 54.0947;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0051919;
      rise_capacitance : 0.0051902;
      rise_capacitance_range (0.0051902, 0.0051902);
      fall_capacitance : 0.0051936;
      fall_capacitance_range (0.0051936, 0.0051936);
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
            "0.028463, 0.046223, 0.113182", \
            "0.049431, 0.073245, 0.144903", \
            "0.08798, 0.136327, 0.251799" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0267, 0.04131, 0.09472", \
            "0.048148, 0.070113, 0.13205", \
            "0.08922, 0.133417, 0.238806" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.02064, 0.044275, 0.139624", \
            "0.033622, 0.054642, 0.142929", \
            "0.075087, 0.107557, 0.197144" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.016242, 0.033465, 0.103707", \
            "0.029216, 0.046395, 0.111451", \
            "0.067371, 0.095373, 0.169576" \
          );
        }
      }
    }
  }
  cell (skald_inv_2) {
    area : 9.6768;
    cell_leakage_power : 94.7534;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 81.3174;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 108.1894;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0093979;
      rise_capacitance : 0.0093946;
      rise_capacitance_range (0.0093946, 0.0093946);
      fall_capacitance : 0.0094012;
      fall_capacitance_range (0.0094012, 0.0094012);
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
            "0.02264, 0.031991, 0.066391", \
            "0.039686, 0.054752, 0.096217", \
            "0.067756, 0.099363, 0.178255" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.021529, 0.029649, 0.057434", \
            "0.03904, 0.053076, 0.090646", \
            "0.070456, 0.099588, 0.171879" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.013792, 0.025373, 0.072818", \
            "0.026814, 0.038024, 0.08026", \
            "0.061873, 0.082866, 0.137177" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.011252, 0.019726, 0.054415", \
            "0.023332, 0.032996, 0.065951", \
            "0.056099, 0.07418, 0.1205" \
          );
        }
      }
    }
  }
  cell (skald_inv_4) {
    area : 14.5152;
    cell_leakage_power : 189.507;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 162.6348;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.3792;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0176768;
      rise_capacitance : 0.0176832;
      rise_capacitance_range (0.0176832, 0.0176832);
      fall_capacitance : 0.0176704;
      fall_capacitance_range (0.0176704, 0.0176704);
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
            "0.020187, 0.02513, 0.04306", \
            "0.035166, 0.044221, 0.069484", \
            "0.058702, 0.077474, 0.129369" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.019274, 0.023749, 0.038681", \
            "0.03484, 0.043293, 0.066655", \
            "0.062023, 0.079426, 0.126984" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.011408, 0.016969, 0.040532", \
            "0.024034, 0.030214, 0.051422", \
            "0.055924, 0.068517, 0.103315" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.00942, 0.013653, 0.030769", \
            "0.020935, 0.02633, 0.043889", \
            "0.050943, 0.061903, 0.091818" \
          );
        }
      }
    }
  }
  cell (skald_or4_1) {
    area : 21.7728;
    cell_leakage_power : 83.1041;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 207.5808;
      when : "!A&!B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 80.6897;
      when : "!A&!B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 99.8623;
      when : "!A&!B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 52.8779;
      when : "!A&!B&C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.4592;
      when : "!A&B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 57.1483;
      when : "!A&B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 71.6282;
      when : "!A&B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 47.8907;
      when : "!A&B&C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 146.196;
      when : "A&!B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 60.1075;
      when : "A&!B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 76.0099;
      when : "A&!B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 49.9146;
      when : "A&!B&C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 90.9252;
      when : "A&B&!C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 56.5652;
      when : "A&B&!C&D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 66.8468;
      when : "A&B&C&!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 45.9626;
      when : "A&B&C&D";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0029263;
      rise_capacitance : 0.0030114;
      rise_capacitance_range (0.0026677, 0.0042217);
      fall_capacitance : 0.0028412;
      fall_capacitance_range (0.0024715, 0.004215);
      max_transition : 0.32;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0029538;
      rise_capacitance : 0.0030974;
      rise_capacitance_range (0.0026402, 0.0039149);
      fall_capacitance : 0.0028103;
      fall_capacitance_range (0.0024597, 0.0039241);
      max_transition : 0.32;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0032886;
      rise_capacitance : 0.003368;
      rise_capacitance_range (0.0028559, 0.004114);
      fall_capacitance : 0.0032092;
      fall_capacitance_range (0.0026851, 0.0041343);
      max_transition : 0.32;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0032925;
      rise_capacitance : 0.003261;
      rise_capacitance_range (0.0031477, 0.0038814);
      fall_capacitance : 0.003324;
      fall_capacitance_range (0.0031486, 0.0039145);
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
            "0.074028, 0.092883, 0.160356", \
            "0.105807, 0.124915, 0.192603", \
            "0.179953, 0.202029, 0.270594" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.185527, 0.215546, 0.292524", \
            "0.203067, 0.233018, 0.309935", \
            "0.277849, 0.308583, 0.387164" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.02428, 0.046497, 0.141015", \
            "0.025973, 0.047443, 0.14119", \
            "0.035697, 0.054223, 0.143022" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.048978, 0.070087, 0.138707", \
            "0.049077, 0.070181, 0.138771", \
            "0.053759, 0.074373, 0.142528" \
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
            "0.079348, 0.098398, 0.16615", \
            "0.112481, 0.131735, 0.199633", \
            "0.19314, 0.215002, 0.28363" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.208735, 0.238731, 0.315693", \
            "0.227458, 0.25742, 0.334351", \
            "0.293944, 0.325166, 0.404139" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.024929, 0.04702, 0.141336", \
            "0.026339, 0.047805, 0.141491", \
            "0.03514, 0.053869, 0.143087" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.048978, 0.070092, 0.138709", \
            "0.049046, 0.070161, 0.138754", \
            "0.053192, 0.07428, 0.142207" \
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
            "0.083266, 0.1027, 0.170999", \
            "0.117239, 0.136808, 0.205186", \
            "0.202933, 0.224902, 0.293895" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.223217, 0.253227, 0.330198", \
            "0.242423, 0.272391, 0.349323", \
            "0.301401, 0.332467, 0.411201" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.025825, 0.047893, 0.142061", \
            "0.027047, 0.048537, 0.14215", \
            "0.035268, 0.054154, 0.143579" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.048979, 0.07009, 0.138709", \
            "0.049018, 0.070126, 0.138745", \
            "0.052214, 0.073455, 0.141601" \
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
            "0.084746, 0.10466, 0.173785", \
            "0.119642, 0.139594, 0.20867", \
            "0.209476, 0.231694, 0.301226" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.228184, 0.2582, 0.335172", \
            "0.247656, 0.277627, 0.354558", \
            "0.302179, 0.332977, 0.411291" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.026765, 0.048939, 0.143166", \
            "0.027811, 0.04939, 0.143119", \
            "0.035766, 0.054762, 0.14435" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.048979, 0.07009, 0.138711", \
            "0.049006, 0.070124, 0.138739", \
            "0.051324, 0.072584, 0.140892" \
          );
        }
      }
    }
  }
  cell (skald_san2_1) {
    area : 154.8288;
    cell_leakage_power : 960.1162;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1096.772;
      when : "!A0&!A1&!B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1063.346;
      when : "!A0&!A1&!B0&B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 946.9152;
      when : "!A0&!A1&!B0&B1&!Z0&Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 959.7768;
      when : "!A0&!A1&!B0&B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1063.346;
      when : "!A0&!A1&B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 953.346;
      when : "!A0&!A1&B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1068.048;
      when : "!A0&A1&!B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 908.9244;
      when : "!A0&A1&!B0&!B1&!Z0&Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 921.786;
      when : "!A0&A1&!B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 852.588;
      when : "!A0&A1&!B0&B1&!Z0&Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 865.4508;
      when : "!A0&A1&B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1068.048;
      when : "A0&!A1&!B0&!B1&!Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 915.3552;
      when : "A0&!A1&!B0&!B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 865.4508;
      when : "A0&!A1&!B0&B1&Z0&!Z1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 852.588;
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
      capacitance : 0.0083436;
      rise_capacitance : 0.0083288;
      rise_capacitance_range (0.0082055, 0.0084774);
      fall_capacitance : 0.0083584;
      fall_capacitance_range (0.0081644, 0.0086498);
      max_transition : 0.32;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0084081;
      rise_capacitance : 0.0084588;
      rise_capacitance_range (0.0082343, 0.0086188);
      fall_capacitance : 0.0083574;
      fall_capacitance_range (0.0081643, 0.0086705);
      max_transition : 0.32;
    }
    pin (B0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0149014;
      rise_capacitance : 0.0149641;
      rise_capacitance_range (0.0137802, 0.0168277);
      fall_capacitance : 0.0148387;
      fall_capacitance_range (0.0134341, 0.0170281);
      max_transition : 0.32;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146849;
      rise_capacitance : 0.0147681;
      rise_capacitance_range (0.0137763, 0.0160884);
      fall_capacitance : 0.0146018;
      fall_capacitance_range (0.0134041, 0.0160902);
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
            "0.232372, 0.251992, 0.320341", \
            "0.262154, 0.281775, 0.350122", \
            "0.358437, 0.378053, 0.4464" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.380304, 0.411081, 0.502014", \
            "0.408981, 0.439758, 0.530692", \
            "0.52596, 0.556735, 0.647669" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036218, 0.057792, 0.149308", \
            "0.036259, 0.057808, 0.149313", \
            "0.036251, 0.057812, 0.149311" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.057652, 0.082555, 0.176543", \
            "0.057669, 0.08257, 0.17655", \
            "0.057655, 0.082567, 0.176549" \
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
            "0.239167, 0.259579, 0.328536", \
            "0.269286, 0.289699, 0.358653", \
            "0.365891, 0.386301, 0.45526" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.403934, 0.437212, 0.532819", \
            "0.432663, 0.465941, 0.56155", \
            "0.549473, 0.582747, 0.678353" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.037939, 0.059191, 0.149564", \
            "0.037985, 0.059207, 0.149569", \
            "0.037977, 0.059222, 0.149569" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.062266, 0.088152, 0.182312", \
            "0.062284, 0.088169, 0.182319", \
            "0.062272, 0.08816, 0.182314" \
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
            "0.238178, 0.257806, 0.326206", \
            "0.271926, 0.29155, 0.359931", \
            "0.382378, 0.401989, 0.470331" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.379115, 0.409907, 0.500859", \
            "0.414515, 0.445304, 0.536256", \
            "0.567487, 0.598289, 0.689278" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036231, 0.057805, 0.149324", \
            "0.036276, 0.057827, 0.149328", \
            "0.0363, 0.057845, 0.149334" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.05764, 0.082554, 0.17655", \
            "0.057667, 0.082566, 0.176553", \
            "0.057673, 0.082614, 0.176635" \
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
            "0.241044, 0.260732, 0.329066", \
            "0.274739, 0.294423, 0.362743", \
            "0.385184, 0.404864, 0.473179" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.385505, 0.416292, 0.507286", \
            "0.420759, 0.451546, 0.542544", \
            "0.573544, 0.604339, 0.695346" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036184, 0.057692, 0.149112", \
            "0.036205, 0.057707, 0.149119", \
            "0.03626, 0.057748, 0.14914" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.057628, 0.082529, 0.176505", \
            "0.057653, 0.082546, 0.176516", \
            "0.057662, 0.082574, 0.176548" \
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
            "0.232431, 0.252026, 0.320358", \
            "0.262213, 0.281809, 0.350138", \
            "0.358495, 0.378085, 0.446416" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.378702, 0.409399, 0.500203", \
            "0.407376, 0.438072, 0.528878", \
            "0.524351, 0.555047, 0.645852" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036142, 0.057727, 0.149294", \
            "0.036183, 0.057742, 0.149299", \
            "0.036174, 0.057748, 0.149296" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.057392, 0.082302, 0.176353", \
            "0.057405, 0.08232, 0.176361", \
            "0.057402, 0.082313, 0.176359" \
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
            "0.238248, 0.257851, 0.326234", \
            "0.271993, 0.291593, 0.359956", \
            "0.382437, 0.402023, 0.470348" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.377541, 0.408253, 0.499079", \
            "0.412931, 0.443639, 0.534465", \
            "0.565891, 0.596614, 0.687477" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036156, 0.057741, 0.14931", \
            "0.036201, 0.057762, 0.149315", \
            "0.036223, 0.057782, 0.14932" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.057383, 0.082303, 0.176362", \
            "0.057404, 0.082317, 0.176366", \
            "0.05742, 0.082365, 0.176448" \
          );
        }
      }
    }
  }
  cell (skald_tiehi_1) {
    area : 7.2576;
    cell_leakage_power : 16.4237;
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
    cell_leakage_power : 17.9123;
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
