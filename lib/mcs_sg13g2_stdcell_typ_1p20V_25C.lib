library (mcs_sg13g2_stdcell_typ_1p20V_25C) {
  comment : "mcs TSPC cells for IHP SG13G2, characterised with ngspice (mos_tt) on Magic-extracted netlists by mcs.characterise";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (mcs_sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : mcs_sg13g2_stdcell_typ_1p20V_25C;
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
    cell_leakage_power : -41.838;
    leakage_power () {
      value : -120.37;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 53.987;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : -126.56;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 76.531;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 103.64;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : -206.59;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 82.392;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : -197.73;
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
"0.091198, 0.32074, 0.477, 0.73502, 1.1668, 1.8863, 3.0854", \
"0.12519, 0.3551, 0.51151, 0.76964, 1.2015, 1.9211, 3.1202", \
"0.15363, 0.38406, 0.54058, 0.79881, 1.2307, 1.9504, 3.1495", \
"0.19217, 0.42459, 0.58116, 0.83948, 1.2715, 1.9912, 3.1904", \
"0.23698, 0.47241, 0.62928, 0.88745, 1.3195, 2.0391, 3.2384", \
"0.26846, 0.51219, 0.66863, 0.9274, 1.3596, 2.079, 3.2782", \
"0.2233, 0.49364, 0.64844, 0.90573, 1.3374, 2.0575, 3.2561" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.038467, 0.3499, 0.57112, 0.93688, 1.5498, 2.5713, 4.2738", \
"0.037867, 0.34991, 0.57123, 0.9371, 1.5499, 2.5715, 4.274", \
"0.039588, 0.35009, 0.57134, 0.93714, 1.55, 2.5715, 4.274", \
"0.044979, 0.3504, 0.57126, 0.93719, 1.55, 2.5715, 4.274", \
"0.05603, 0.35264, 0.57293, 0.93788, 1.55, 2.5715, 4.274", \
"0.074797, 0.35442, 0.5748, 0.93988, 1.5516, 2.5718, 4.2739", \
"0.10927, 0.36218, 0.5773, 0.94144, 1.5537, 2.5739, 4.2751" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.15509, 0.2864, 0.37232, 0.51418, 0.75154, 1.147, 1.8059", \
"0.19099, 0.32182, 0.40769, 0.54954, 0.7869, 1.1823, 1.8413", \
"0.21949, 0.35015, 0.43602, 0.5779, 0.81523, 1.2107, 1.8696", \
"0.26156, 0.39291, 0.47878, 0.62062, 0.85796, 1.2534, 1.9123", \
"0.31911, 0.45076, 0.53658, 0.67864, 0.91604, 1.3115, 1.9705", \
"0.3951, 0.52879, 0.61465, 0.75645, 0.99379, 1.3894, 2.0485", \
"0.49076, 0.62802, 0.71398, 0.85575, 1.093, 1.4884, 2.1475" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.030517, 0.18946, 0.30639, 0.50049, 0.82583, 1.3682, 2.2722", \
"0.03051, 0.18943, 0.30645, 0.50046, 0.82573, 1.3681, 2.2721", \
"0.030188, 0.18929, 0.3065, 0.50042, 0.82571, 1.3681, 2.2721", \
"0.030188, 0.18974, 0.30646, 0.50051, 0.82573, 1.3681, 2.2721", \
"0.031464, 0.18964, 0.30661, 0.50081, 0.82612, 1.3683, 2.2722", \
"0.033418, 0.19012, 0.30673, 0.50068, 0.82609, 1.3685, 2.2725", \
"0.039817, 0.19146, 0.30732, 0.50096, 0.82595, 1.3683, 2.2724" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.001704, 0.002017, 0.002039, 0.002052, 0.002061, 0.002049, -0.000634", \
"0.001498, 0.00178, 0.001814, 0.001835, 0.001848, 0.001839, -0.000794", \
"0.00141, 0.001677, 0.00172, 0.00175, 0.00177, 0.001765, -0.000813", \
"0.001358, 0.001592, 0.001643, 0.001682, 0.00171, 0.001712, -0.000733", \
"0.001379, 0.001558, 0.001611, 0.001659, 0.001696, 0.00171, -0.000447", \
"0.001527, 0.001622, 0.00167, 0.00172, 0.001764, 0.001792, 0.000168", \
"0.001809, 0.001774, 0.001808, 0.001849, 0.001892, 0.001928, 0.001067" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.004686, 0.004871, 0.004886, 0.004896, 0.004903, 0.004908, 0.004912", \
"0.004247, 0.004407, 0.004418, 0.004425, 0.004431, 0.004436, 0.00444", \
"0.004025, 0.004191, 0.004201, 0.004208, 0.004214, 0.004219, 0.004224", \
"0.003919, 0.004081, 0.004088, 0.004094, 0.0041, 0.004104, 0.004109", \
"0.003952, 0.004121, 0.00413, 0.004136, 0.004142, 0.004147, 0.004152", \
"0.004331, 0.004505, 0.004518, 0.004526, 0.004533, 0.004539, 0.004546", \
"0.005498, 0.005672, 0.00569, 0.005701, 0.005708, 0.005715, 0.005722" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0032351;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.068536, 0.30517, 0.32651, 0.2174" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.082403, 0.33519, 0.46273, 1.007" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.002569, 0.001996, 0.001979, 0.002131, 0.0027, 0.004342, 0.00858" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.006057, 0.005967, 0.00592, 0.005925, 0.006078, 0.006557, 0.007704" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0016622;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.052624, 0.20277, 0.26179, 0.37053", \
"0.025346, 0.18768, 0.27911, 0.34518", \
"0.043631, 0.22328, 0.29642, 0.41832", \
"0.074106, 0.34518, 0.41832, 0.54023" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.12673, -0.13089, 0", \
"-0.12673, -0.18768, -0.16746, 0", \
"-0.17452, -0.22328, -0.22232, -0.10458", \
"-0.29642, -0.34518, -0.31374, -0.27011" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.076038, -0.13089, -0.29642", \
"0.076038, -0.037536, -0.055821, -0.25889", \
"0.13089, -0.055821, -0.074106, -0.31374", \
"0.14821, -0.086296, -0.20916, -0.40517" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.092091, 0.22811, 0.30542, 0.37053", \
"0.22811, 0.33782, 0.39075, 0.43148", \
"0.30542, 0.39075, 0.51874, 0.52291", \
"0.44464, 0.51778, 0.62749, 0.67528" \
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
