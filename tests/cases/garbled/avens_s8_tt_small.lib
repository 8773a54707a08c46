library (avens_s8__tt_025C_0v50) {
  comment : "Avens avens_s8 at tt, 0.5 V, 25 C: NLDM from ngspice on Magic R+C extractions (avens/characterize.py). Delay 50%-50%; transition 20%-80% of the output swing (reduced-swing outputs: of their own levels); internal energy per output transition in fJ, the load's C*VDD*dV on a rising output and the static current excluded; three-state disable: to the driver's current into the output held at VDD/2 falling through 10%; leakage per state in pW";
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 0.5;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 1280.0;
  default_fanout_load : 1.0;
  default_cell_leakage_power : 0.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  default_operating_conditions : tt_025C_0v50;
  voltage_map (VPWR, 0.5);
  voltage_map (VGND, 0.0);
  voltage_map (VPB, 0.5);
  voltage_map (VNB, 0.0);
  operating_conditions (tt_025C_0v50) {
    process : 1.0;
    temperature : 25.0;
    voltage : 0.5;
    tree_type : balanced_tree;
  }
  lu_table_template (delay_9x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
    );
    index_2 ( \
      "0.5, 2, 5, 12, 30" \
    );
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "5, 1280" \
    );
    index_2 ( \
      "5, 1280" \
    );
  }
  power_lut_template (energy_9x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
    );
    index_2 ( \
      "0.5, 2, 5, 12, 30" \
    );
  }
  power_lut_template (pin_energy_9) {
    variable_1 : input_transition_time;
    index_1 ( \
      "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
    );
  }
  cell (avens_s8__inv_1) {
    area : 3.7536;
    cell_leakage_power : 2.161;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      value : 0.1141;
      when : "!A";
    }
    leakage_power () {
      value : 4.208;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 1.829;
      rise_capacitance : 1.828;
      fall_capacitance : 1.83;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 30.0;
      max_transition : 1280.0;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x5) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
          );
          index_2 ( \
            "0.5, 2, 5, 12, 30" \
          );
          values ( \
            "18.71, 29.01, 49.43, 96.94, 219", \
            "21.67, 31.98, 52.41, 99.93, 222", \
            "27.61, 37.93, 58.38, 105.9, 228", \
            "39.57, 49.87, 70.33, 117.9, 240", \
            "63.13, 73.82, 94.26, 141.8, 263.9", \
            "99.41, 119.2, 142.2, 189.8, 311.9", \
            "146.9, 185.8, 230.2, 285.6, 407.7", \
            "197.2, 270.8, 357.1, 463, 599.6", \
            "223.8, 355.5, 516.3, 720.7, 968.7" \
          );
        }
        rise_transition (delay_9x5) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
          );
          index_2 ( \
            "0.5, 2, 5, 12, 30" \
          );
          values ( \
            "19.63, 35.18, 66.29, 138.9, 325.5", \
            "19.63, 35.19, 66.29, 138.9, 325.5", \
            "19.62, 35.18, 66.29, 138.9, 325.5", \
            "20.12, 35.18, 66.29, 138.9, 325.5", \
            "27.64, 38.15, 66.33, 138.9, 325.5", \
            "53.95, 57.57, 75.21, 139.1, 325.5", \
            "107, 113.5, 119.1, 157.4, 325.5", \
            "203.9, 220.4, 233.6, 245.2, 353.3", \
            "367.5, 410.7, 447.4, 476.8, 509.8" \
          );
        }
        cell_fall (delay_9x5) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
          );
          index_2 ( \
            "0.5, 2, 5, 12, 30" \
          );
          values ( \
            "18.09, 27.42, 45.89, 88.86, 199.2", \
            "21.4, 30.78, 49.29, 92.28, 202.7", \
            "28.09, 37.52, 56.09, 99.13, 209.5", \
            "41.66, 51.11, 69.74, 112.8, 223.3", \
            "69.08, 78.49, 97.14, 140.3, 250.8", \
            "121.5, 133.6, 152.1, 195.3, 305.9", \
            "211.3, 235.3, 262.2, 305.6, 416.2", \
            "361.6, 408.4, 461.7, 526.1, 636.9", \
            "609.2, 697.8, 801, 927.6, 1079" \
          );
        }
        fall_transition (delay_9x5) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
          );
          index_2 ( \
            "0.5, 2, 5, 12, 30" \
          );
          values ( \
            "16.59, 29.68, 55.85, 116.9, 273.9", \
            "16.6, 29.68, 55.84, 116.9, 273.9", \
            "16.59, 29.68, 55.85, 116.9, 273.9", \
            "16.59, 29.69, 55.84, 116.9, 273.9", \
            "18.44, 29.89, 55.85, 116.9, 273.9", \
            "30.76, 36.35, 56.89, 116.9, 273.9", \
            "62.15, 65.33, 73.39, 119.3, 274", \
            "123.6, 129.9, 135.6, 152.5, 276.5", \
            "237, 253.9, 266.5, 277.3, 331.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x5) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
          );
          index_2 ( \
            "0.5, 2, 5, 12, 30" \
          );
          values ( \
            "0.4398, 0.441, 0.442, 0.4425, 0.4447", \
            "0.438, 0.44, 0.4413, 0.4428, 0.4446", \
            "0.4352, 0.4382, 0.4403, 0.4419, 0.4442", \
            "0.4297, 0.4335, 0.4368, 0.4394, 0.4425", \
            "0.4282, 0.432, 0.4357, 0.4396, 0.4429", \
            "0.424, 0.4267, 0.4312, 0.4349, 0.4401", \
            "0.4251, 0.4259, 0.4277, 0.4332, 0.4371", \
            "0.4339, 0.4319, 0.4304, 0.43, 0.4353", \
            "0.4619, 0.4547, 0.4477, 0.4403, 0.4387" \
          );
        }
        fall_power (energy_9x5) {
          index_1 ( \
            "5, 10, 20, 40, 80, 160, 320, 640, 1280" \
          );
          index_2 ( \
            "0.5, 2, 5, 12, 30" \
          );
          values ( \
            "-0.01572, -0.01373, -0.01256, -0.01206, -0.01219", \
            "-0.01951, -0.01612, -0.01393, -0.01271, -0.0125", \
            "-0.02508, -0.02006, -0.01638, -0.01401, -0.01306", \
            "-0.0296, -0.02389, -0.01862, -0.01464, -0.01253", \
            "-0.03783, -0.03226, -0.02614, -0.02021, -0.01628", \
            "-0.04264, -0.03825, -0.03252, -0.02584, -0.01983", \
            "-0.04449, -0.04188, -0.03805, -0.03204, -0.02513", \
            "-0.03739, -0.03818, -0.03763, -0.03491, -0.02939", \
            "-0.02074, -0.02688, -0.03184, -0.03504, -0.03454" \
          );
        }
      }
    }
  }
  cell (avens_s8__xor_3t) {
    area : 16.2656;
    dont_use : true;
    comment : "not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)";
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
