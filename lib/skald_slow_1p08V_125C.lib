library (skald_slow_1p08V_125C) {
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
  cell (skald_c2) {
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
            "0.160898, 0.195502, 0.31324", \
            "0.186652, 0.221131, 0.338805", \
            "0.289672, 0.324213, 0.442393" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.211721, 0.252711, 0.380134", \
            "0.237598, 0.278542, 0.406045", \
            "0.347214, 0.388091, 0.517017" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.056156, 0.091116, 0.237975", \
            "0.056099, 0.091019, 0.237781", \
            "0.057707, 0.091762, 0.237807" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.060538, 0.091458, 0.213331", \
            "0.060524, 0.09143, 0.213247", \
            "0.060742, 0.091606, 0.213262" \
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
            "0.1687, 0.203605, 0.321117", \
            "0.192205, 0.226796, 0.344547", \
            "0.303309, 0.337763, 0.455932" \
          );
        }
        cell_fall (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.209542, 0.250291, 0.376443", \
            "0.23362, 0.274355, 0.401209", \
            "0.363553, 0.40404, 0.532675" \
          );
        }
        rise_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.056274, 0.091228, 0.238125", \
            "0.056156, 0.091092, 0.237919", \
            "0.057698, 0.091772, 0.237811" \
          );
        }
        fall_transition (skald_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.060605, 0.09154, 0.213454", \
            "0.06054, 0.091458, 0.213289", \
            "0.060685, 0.091596, 0.213266" \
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
