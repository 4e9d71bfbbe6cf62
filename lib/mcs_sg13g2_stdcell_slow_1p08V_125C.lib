library (mcs_sg13g2_stdcell_slow_1p08V_125C) {
  comment : "mcs TSPC cells for IHP SG13G2, characterised with ngspice (mos_ss) on Magic-extracted netlists by mcs.characterise";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (mcs_sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : mcs_sg13g2_stdcell_slow_1p08V_125C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (mcs_dfftspc_1) {
    /* dynamic cell: clock at least 0.0205 MHz at mos_ss_1.08V_125C (dynamic nodes hold) */
    area : 18.1440;
    cell_footprint : "mcs_dfftspc";
    cell_leakage_power : 63.588;
    leakage_power () {
      value : -33.716;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 98.224;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 18.667;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 204.43;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 293.09;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : -156.48;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 200.06;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : -115.57;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7) {
          values ( \
"0.14515, 0.51713, 0.77007, 1.1878, 1.887, 3.0521, 4.9939", \
"0.1829, 0.55534, 0.80842, 1.2263, 1.9255, 3.0907, 5.0324", \
"0.21762, 0.5901, 0.84338, 1.2614, 1.9607, 3.1259, 5.0677", \
"0.27808, 0.65136, 0.9048, 1.323, 2.0225, 3.1878, 5.1296", \
"0.36107, 0.73813, 0.99152, 1.4098, 2.1093, 3.2747, 5.2167", \
"0.45992, 0.8436, 1.098, 1.5158, 2.2152, 3.3806, 5.3225", \
"0.54008, 0.94392, 1.1967, 1.6151, 2.3153, 3.48, 5.4216" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.057148, 0.56024, 0.91402, 1.4993, 2.4795, 4.1131, 6.8358", \
"0.058586, 0.56044, 0.91433, 1.4996, 2.4798, 4.1134, 6.8361", \
"0.059585, 0.56065, 0.91441, 1.4998, 2.4799, 4.1136, 6.8363", \
"0.063663, 0.56068, 0.91465, 1.4999, 2.4801, 4.1137, 6.8364", \
"0.072793, 0.56204, 0.91473, 1.5, 2.4801, 4.1137, 6.8364", \
"0.094743, 0.56603, 0.91816, 1.5017, 2.48, 4.1136, 6.8363", \
"0.13519, 0.57038, 0.92147, 1.5055, 2.4835, 4.1149, 6.8359" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.25318, 0.47527, 0.622, 0.86425, 1.2695, 1.9446, 3.0696", \
"0.29393, 0.51568, 0.66238, 0.90459, 1.3098, 1.985, 3.1099", \
"0.32885, 0.5507, 0.69737, 0.93958, 1.3448, 2.0199, 3.1449", \
"0.39102, 0.61281, 0.75946, 1.0016, 1.4069, 2.082, 3.207", \
"0.48405, 0.70676, 0.85343, 1.0956, 1.5008, 2.1759, 3.3009", \
"0.61284, 0.83653, 0.98318, 1.2255, 1.6309, 2.3061, 3.4311", \
"0.78681, 1.0134, 1.16, 1.4022, 1.8073, 2.4827, 3.6079" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.045537, 0.32078, 0.51975, 0.84937, 1.4017, 2.3223, 3.8567", \
"0.04559, 0.32067, 0.51978, 0.84931, 1.4017, 2.3223, 3.8567", \
"0.045794, 0.32078, 0.51973, 0.84936, 1.4017, 2.3223, 3.8567", \
"0.04632, 0.3209, 0.51981, 0.8495, 1.4018, 2.3224, 3.8567", \
"0.047345, 0.3213, 0.51997, 0.84951, 1.4018, 2.3224, 3.8568", \
"0.048536, 0.32138, 0.52015, 0.84992, 1.4023, 2.3226, 3.8569", \
"0.053399, 0.32229, 0.52038, 0.84973, 1.4021, 2.3229, 3.8573" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.001427, 0.00165, 0.001664, 0.001672, 0.001677, 0.001675, 0.000389", \
"0.001301, 0.001522, 0.001542, 0.001553, 0.00156, 0.001558, 0.00029", \
"0.00123, 0.001442, 0.001468, 0.001484, 0.001494, 0.001495, 0.000243", \
"0.001158, 0.00136, 0.001394, 0.001417, 0.001433, 0.001437, 0.000219", \
"0.001118, 0.001294, 0.001333, 0.001365, 0.001387, 0.001397, 0.000261", \
"0.001129, 0.001265, 0.001305, 0.001342, 0.001372, 0.00139, 0.000426", \
"0.001233, 0.001309, 0.001344, 0.001381, 0.001416, 0.001443, 0.000782" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.003861, 0.004011, 0.004022, 0.00403, 0.004035, 0.004039, 0.004041", \
"0.003594, 0.003726, 0.003734, 0.00374, 0.003745, 0.003748, 0.003751", \
"0.003435, 0.003558, 0.003565, 0.003571, 0.003576, 0.003579, 0.003581", \
"0.003266, 0.00339, 0.003396, 0.0034, 0.003404, 0.003407, 0.00341", \
"0.003169, 0.003296, 0.003301, 0.003304, 0.003308, 0.00331, 0.003313", \
"0.003181, 0.003316, 0.003322, 0.003326, 0.003329, 0.003332, 0.003336", \
"0.003438, 0.003581, 0.003592, 0.003598, 0.003602, 0.003606, 0.003611" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0030663;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.1117, 0.47334, 0.63485, 0.67903" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.13101, 0.47334, 0.77148, 0.94264" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.00213, 0.001807, 0.001666, 0.001631, 0.001767, 0.002221, 0.003504" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.004887, 0.004779, 0.004738, 0.004695, 0.004693, 0.004797, 0.005135" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0014871;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.36837, 0.30415, 0.43631, 0.59285", \
"0.050692, 0.22522, 0.33493, 0.51778", \
"0, 0.22328, 0.44464, 0.62749", \
"0, 0.34518, 0.41832, 0.54023" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"-0.078936, -0.20277, -0.26179, -0.29642", \
"-0.20277, -0.30029, -0.33493, -0.34518", \
"-0.26179, -0.33493, -0.44464, -0.41832", \
"-0.29642, -0.34518, -0.41832, -0.54023" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.10138, -0.17452, -0.29642", \
"0.10138, 0, -0.11164, -0.17259", \
"0.17452, 0, 0, -0.20916", \
"0.29642, 0, 0, -0.27011" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.15787, 0.30415, 0.43631, 0.59285", \
"0.30415, 0.45043, 0.55821, 0.69037", \
"0.43631, 0.55821, 0.74106, 0.83665", \
"0.59285, 0.69037, 0.83665, 1.0805" \
          );
        }
      }
    }
  }
  cell (mcs_fill_1) {
    /* filler */
    area : 1.8144;
    cell_footprint : "mcs_fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (mcs_fill_2) {
    /* filler */
    area : 3.6288;
    cell_footprint : "mcs_fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (mcs_fill_4) {
    /* filler */
    area : 7.2576;
    cell_footprint : "mcs_fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (mcs_tap) {
    /* well and substrate tie */
    area : 3.6288;
    cell_footprint : "mcs_tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_tap_cell : true;
  }
}
