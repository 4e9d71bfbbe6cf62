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
  /* CLK tables stop at a 1.263 ns CLK slew (max_transition of every CLK pin): with a slower
     clock ramp both TSPC stages conduct at once and, at mos_ff 1.32 V -40 C, CLK->Q turns negative
     (Q moves before CLK reaches 50 %) */
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.4334, 0.8482, 1.263");
  }
  lu_table_template (mpw_CONSTRAINT_4) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.4334, 0.8482, 1.263");
  }
  lu_table_template (mpw_reset_CONSTRAINT_4) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (reset_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263");
  }
  cell (mcs_dfftspc_1) {
    /* dynamic cell: clock at least 0.0205 MHz at mos_ss_1.08V_125C (dynamic nodes hold) */
    area : 18.1440;
    cell_footprint : "mcs_dfftspc";
    cell_leakage_power : 3123.3;
    leakage_power () {
      value : 4140.8;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 4142.6;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 65.368;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 4144.3;
      when : "CLK&D";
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
"0.091199, 0.32075, 0.47701, 0.73502, 1.1668, 1.8863, 3.0854", \
"0.12519, 0.3551, 0.51151, 0.76964, 1.2015, 1.9211, 3.1202", \
"0.15363, 0.38406, 0.54058, 0.79882, 1.2307, 1.9504, 3.1495", \
"0.19218, 0.42459, 0.58116, 0.83948, 1.2715, 1.9912, 3.1904", \
"0.23698, 0.47241, 0.62928, 0.88745, 1.3195, 2.0391, 3.2384", \
"0.25946, 0.49832, 0.6552, 0.91396, 1.3458, 2.0654, 3.2646", \
"0.26847, 0.51219, 0.66863, 0.9274, 1.3596, 2.079, 3.2782" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.038467, 0.34991, 0.57112, 0.93688, 1.5498, 2.5713, 4.2738", \
"0.037867, 0.34991, 0.57123, 0.9371, 1.5499, 2.5715, 4.274", \
"0.039587, 0.35009, 0.57134, 0.93714, 1.55, 2.5715, 4.274", \
"0.044978, 0.3504, 0.57126, 0.93719, 1.55, 2.5715, 4.274", \
"0.05603, 0.35264, 0.57293, 0.93788, 1.55, 2.5715, 4.274", \
"0.065446, 0.35346, 0.57412, 0.93905, 1.5507, 2.5714, 4.2739", \
"0.074797, 0.35442, 0.5748, 0.93988, 1.5516, 2.5718, 4.2739" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.15492, 0.28624, 0.37216, 0.51402, 0.75138, 1.1468, 1.8058", \
"0.1908, 0.32165, 0.40752, 0.54937, 0.78673, 1.1822, 1.8411", \
"0.21936, 0.35001, 0.43588, 0.57776, 0.8151, 1.2105, 1.8695", \
"0.26147, 0.39281, 0.47869, 0.62052, 0.85787, 1.2533, 1.9122", \
"0.31907, 0.45072, 0.53654, 0.67859, 0.91599, 1.3115, 1.9704", \
"0.3613, 0.49373, 0.57962, 0.72144, 0.95894, 1.3545, 2.0135", \
"0.39509, 0.52878, 0.61464, 0.75644, 0.99378, 1.3894, 2.0485" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.030514, 0.18946, 0.30639, 0.50049, 0.82583, 1.3682, 2.2722", \
"0.030518, 0.18944, 0.30644, 0.50046, 0.82573, 1.3681, 2.2721", \
"0.030203, 0.1893, 0.3065, 0.50042, 0.82571, 1.3681, 2.2721", \
"0.030188, 0.18974, 0.30646, 0.50051, 0.82573, 1.3681, 2.2721", \
"0.031465, 0.18964, 0.30661, 0.50081, 0.82612, 1.3683, 2.2722", \
"0.032179, 0.1897, 0.30665, 0.50084, 0.82611, 1.3685, 2.2723", \
"0.033418, 0.19012, 0.30673, 0.50068, 0.82609, 1.3685, 2.2725" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.001705, 0.002017, 0.002039, 0.002053, 0.002061, 0.002049, -0.000634", \
"0.001499, 0.00178, 0.001814, 0.001835, 0.001848, 0.001839, -0.000794", \
"0.00141, 0.001677, 0.00172, 0.00175, 0.00177, 0.001765, -0.000813", \
"0.001358, 0.001592, 0.001643, 0.001682, 0.00171, 0.001713, -0.000733", \
"0.001379, 0.001558, 0.001611, 0.001659, 0.001696, 0.00171, -0.000447", \
"0.001447, 0.001582, 0.001632, 0.001682, 0.001724, 0.001746, -0.000133", \
"0.001527, 0.001622, 0.00167, 0.00172, 0.001765, 0.001792, 0.000169" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.004684, 0.004868, 0.004883, 0.004893, 0.0049, 0.004905, 0.004909", \
"0.004243, 0.004403, 0.004413, 0.004421, 0.004427, 0.004431, 0.004435", \
"0.00402, 0.004186, 0.004196, 0.004203, 0.004209, 0.004214, 0.004218", \
"0.003913, 0.004075, 0.004083, 0.004088, 0.004094, 0.004098, 0.004103", \
"0.003946, 0.004115, 0.004124, 0.00413, 0.004136, 0.004141, 0.004146", \
"0.004101, 0.004275, 0.004286, 0.004293, 0.0043, 0.004306, 0.004312", \
"0.004325, 0.004498, 0.004511, 0.004519, 0.004526, 0.004533, 0.00454" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0032435;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.068536, 0.29075, 0.32517, 0.32651" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.082403, 0.31654, 0.41907, 0.46273" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.002562, 0.001988, 0.001972, 0.002124, 0.002693, 0.003441, 0.004336" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.006063, 0.005974, 0.005927, 0.005932, 0.006086, 0.006309, 0.006564" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0016633;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.052624, 0.18651, 0.23431, 0.26179", \
"0.025346, 0.17752, 0.22831, 0.27911", \
"0.043631, 0.21516, 0.25579, 0.29642", \
"0.074106, 0.33706, 0.37769, 0.41832" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.13989, -0.13389, -0.13089", \
"-0.12673, -0.17752, -0.18265, -0.16746", \
"-0.17452, -0.21516, -0.25579, -0.22232", \
"-0.29642, -0.33706, -0.37769, -0.31374" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.069943, -0.10042, -0.13089", \
"0.076038, 0, -0.045663, -0.055821", \
"0.13089, 0, -0.063948, -0.074106", \
"0.14821, -0.084264, -0.094423, -0.10458" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.092091, 0.20983, 0.26778, 0.30542", \
"0.22811, 0.31954, 0.3653, 0.39075", \
"0.30542, 0.37653, 0.44763, 0.51874", \
"0.44464, 0.50559, 0.56654, 0.62749" \
          );
        }
      }
    }
  }
  cell (mcs_dfrtspc_1) {
    /* dynamic cell: clock at least 0.0441 MHz at mos_ss_1.08V_125C (dynamic nodes hold) */
    area : 21.7728;
    cell_footprint : "mcs_dfrtspc";
    cell_leakage_power : 599.69;
    leakage_power () {
      value : 58.712;
      when : "!CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 128.54;
      when : "!CLK&!D&RESET_B";
    }
    leakage_power () {
      value : 58.145;
      when : "!CLK&D&!RESET_B";
    }
    leakage_power () {
      value : 146.27;
      when : "!CLK&D&RESET_B";
    }
    leakage_power () {
      value : 71.209;
      when : "CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 74.983;
      when : "CLK&!D&RESET_B";
    }
    leakage_power () {
      value : 70.642;
      when : "CLK&D&!RESET_B";
    }
    leakage_power () {
      value : 4189;
      when : "CLK&D&RESET_B";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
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
"0.12437, 0.36033, 0.51684, 0.77504, 1.207, 1.9266, 3.1257", \
"0.1543, 0.39023, 0.54687, 0.80516, 1.2371, 1.9568, 3.156", \
"0.18161, 0.41758, 0.57428, 0.83266, 1.2647, 1.9844, 3.1836", \
"0.22382, 0.46201, 0.61874, 0.87719, 1.3093, 2.029, 3.2283", \
"0.27471, 0.51715, 0.67418, 0.93251, 1.3646, 2.0844, 3.2837", \
"0.30246, 0.54859, 0.70602, 0.96501, 1.397, 2.1167, 3.316", \
"0.31651, 0.56749, 0.72436, 0.98376, 1.4161, 2.1357, 3.3349" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.044296, 0.35221, 0.57321, 0.93909, 1.5519, 2.5734, 4.2759", \
"0.045185, 0.35229, 0.57327, 0.9391, 1.5519, 2.5735, 4.276", \
"0.045919, 0.35226, 0.57333, 0.93916, 1.552, 2.5735, 4.2761", \
"0.05054, 0.35264, 0.57336, 0.93911, 1.552, 2.5735, 4.2761", \
"0.060599, 0.35557, 0.5752, 0.9397, 1.5521, 2.5735, 4.276", \
"0.069652, 0.35699, 0.57677, 0.94149, 1.5528, 2.5734, 4.2759", \
"0.079052, 0.3578, 0.57758, 0.94254, 1.5541, 2.5737, 4.2758" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.17491, 0.30867, 0.39481, 0.53687, 0.77441, 1.17, 1.8291", \
"0.20883, 0.34244, 0.42855, 0.5706, 0.80813, 1.2037, 1.8628", \
"0.23524, 0.36862, 0.45472, 0.59679, 0.83429, 1.2299, 1.8889", \
"0.27521, 0.40933, 0.49549, 0.63753, 0.87503, 1.2706, 1.9297", \
"0.32972, 0.46481, 0.55139, 0.69394, 0.93159, 1.3272, 1.9863", \
"0.37144, 0.50684, 0.59331, 0.73593, 0.97422, 1.37, 2.0292", \
"0.40602, 0.5417, 0.62813, 0.77062, 1.0089, 1.4052, 2.0645" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.031796, 0.19033, 0.30713, 0.50104, 0.82623, 1.3685, 2.2725", \
"0.031876, 0.19033, 0.30718, 0.50106, 0.82624, 1.3685, 2.2725", \
"0.031874, 0.19028, 0.3072, 0.501, 0.82621, 1.3685, 2.2725", \
"0.030559, 0.19073, 0.30715, 0.50106, 0.8262, 1.3685, 2.2725", \
"0.033543, 0.19159, 0.30852, 0.50218, 0.82683, 1.3688, 2.2726", \
"0.033956, 0.19144, 0.30856, 0.50297, 0.82787, 1.3696, 2.2729", \
"0.035886, 0.19152, 0.3082, 0.50281, 0.8283, 1.3703, 2.2735" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.001247, 0.00155, 0.001584, 0.001607, 0.001621, 0.001612, -0.001134", \
"0.001079, 0.001365, 0.001406, 0.001434, 0.001452, 0.001445, -0.001242", \
"0.001035, 0.001288, 0.001335, 0.00137, 0.001393, 0.001391, -0.001238", \
"0.001003, 0.001218, 0.00127, 0.001312, 0.001343, 0.001348, -0.001151", \
"0.001022, 0.001181, 0.001234, 0.001282, 0.001322, 0.001337, -0.000878", \
"0.00108, 0.001193, 0.001242, 0.001292, 0.001336, 0.001358, -0.000577", \
"0.001151, 0.001223, 0.001269, 0.001318, 0.001363, 0.001392, -0.000286" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.004733, 0.004928, 0.004945, 0.004958, 0.004966, 0.004972, 0.004976", \
"0.004439, 0.004614, 0.004628, 0.004638, 0.004646, 0.004651, 0.004655", \
"0.004288, 0.004462, 0.004474, 0.004483, 0.00449, 0.004495, 0.0045", \
"0.004215, 0.004388, 0.004399, 0.004406, 0.004413, 0.004418, 0.004423", \
"0.004268, 0.004443, 0.004454, 0.004461, 0.004468, 0.004473, 0.004479", \
"0.00442, 0.004598, 0.004612, 0.00462, 0.004628, 0.004634, 0.00464", \
"0.004632, 0.004812, 0.004828, 0.004838, 0.004845, 0.004852, 0.004859" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (reset_DELAY_7x7) {
          values ( \
"0.078865, 0.20954, 0.29532, 0.43708, 0.67433, 1.0697, 1.7286", \
"0.11593, 0.24623, 0.332, 0.47382, 0.71106, 1.1064, 1.7653", \
"0.14782, 0.27922, 0.3651, 0.50688, 0.74413, 1.1395, 1.7983", \
"0.19473, 0.33013, 0.4159, 0.55763, 0.79486, 1.1902, 1.849", \
"0.25238, 0.39641, 0.4823, 0.6239, 0.86089, 1.2561, 1.9148", \
"0.30523, 0.46776, 0.55339, 0.69471, 0.93162, 1.3265, 1.9848", \
"0.30482, 0.50581, 0.59251, 0.73288, 0.96879, 1.3631, 2.0212" \
          );
        }
        fall_transition (reset_DELAY_7x7) {
          values ( \
"0.029429, 0.189, 0.3059, 0.49993, 0.82542, 1.3679, 2.272", \
"0.027781, 0.18837, 0.30588, 0.49981, 0.82534, 1.3678, 2.2719", \
"0.030699, 0.18907, 0.30575, 0.50003, 0.82548, 1.3679, 2.2719", \
"0.036196, 0.18991, 0.30597, 0.50008, 0.82549, 1.3679, 2.2719", \
"0.048607, 0.19313, 0.30797, 0.50099, 0.82578, 1.3679, 2.2718", \
"0.069208, 0.20196, 0.31243, 0.50323, 0.82737, 1.3688, 2.2721", \
"0.10398, 0.22654, 0.32606, 0.5096, 0.83043, 1.3713, 2.2738" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0031206;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.10552, 0.31654, 0.41907, 0.39462" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.082403, 0.31654, 0.41907, 0.46273" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.001726, 0.001616, 0.001682, 0.001873, 0.002382, 0.003007, 0.00375" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.006507, 0.006504, 0.006477, 0.006497, 0.006656, 0.006881, 0.007137" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0017473;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.052624, 0.18651, 0.23431, 0.26179", \
"0.050692, 0.17752, 0.22831, 0.22328", \
"0.087262, 0.21516, 0.25579, 0.29642", \
"0.22232, 0.42132, 0.37769, 0.41832" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"-0.06578, -0.18651, -0.20084, -0.21816", \
"-0.17742, -0.24853, -0.27398, -0.27911", \
"-0.26179, -0.32274, -0.31974, -0.29642", \
"-0.37053, -0.42132, -0.47211, -0.41832" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.013156, -0.046629, -0.066945, -0.087262", \
"0.10138, 0, -0.045663, -0.055821", \
"0.13089, 0, 0, -0.074106", \
"0.14821, 0, -0.094423, -0.10458" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.1184, 0.25646, 0.33473, 0.34905", \
"0.25346, 0.35504, 0.41096, 0.44657", \
"0.39268, 0.43032, 0.51158, 0.51874", \
"0.51874, 0.58985, 0.66096, 0.62749" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0036587;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.013156, -0.046629, 0, 0.043631", \
"0.35484, 0.10651, 0.091325, 0.16746", \
"0.6981, 0.37653, 0.31974, 0.37053", \
"1.3339, 0.92691, 0.75538, 0.73207" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.013156, 0.11657, 0.16736, 0.21816", \
"-0.076038, 0.035504, 0.091325, 0.11164", \
"-0.087262, 0, 0.063948, 0.074106", \
"-0.14821, 0, 0, 0.10458" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_reset_CONSTRAINT_4) {
          values ( \
"0.054668, 0.24514, 0.25839, 0.085801" \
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
