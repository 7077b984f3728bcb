library (skald_typ_1p20V_25C) {
  comment : "Skald standard cells for IHP SG13G2; characterized with skald.char (ngspice, linear input ramps); leakage is the power of the VDD rail alone, VDD * I(VDD), input pin currents not counted";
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
  cell (skald_c2) {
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
            "0.101849, 0.124471, 0.201182", \
            "0.126036, 0.148522, 0.225275", \
            "0.218252, 0.242127, 0.320177" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.13846, 0.165198, 0.247105", \
            "0.162703, 0.189389, 0.271524", \
            "0.270705, 0.29815, 0.381994" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036213, 0.058985, 0.154612", \
            "0.036247, 0.058985, 0.154528", \
            "0.040803, 0.062152, 0.15522" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.039226, 0.058651, 0.133975", \
            "0.03925, 0.058668, 0.133953", \
            "0.041087, 0.059754, 0.13412" \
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
            "0.106616, 0.129432, 0.206105", \
            "0.131137, 0.153599, 0.230387", \
            "0.236427, 0.260326, 0.33835" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.136546, 0.163171, 0.24437", \
            "0.163402, 0.189904, 0.27176", \
            "0.297126, 0.32389, 0.407079" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.036303, 0.059074, 0.154724", \
            "0.036248, 0.059009, 0.154564", \
            "0.041337, 0.06243, 0.155184" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.039263, 0.0587, 0.134053", \
            "0.039263, 0.058683, 0.133962", \
            "0.04008, 0.059147, 0.134053" \
          );
        }
      }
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
}
