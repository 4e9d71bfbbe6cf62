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
    cell_leakage_power : 514.51;
    leakage_power () {
      value : 554.5;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 638.2;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 287.55;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 577.81;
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
"0.14515, 0.51713, 0.77007, 1.1878, 1.887, 3.0521, 4.9939", \
"0.1829, 0.55534, 0.80842, 1.2263, 1.9255, 3.0907, 5.0324", \
"0.21762, 0.59011, 0.84338, 1.2614, 1.9607, 3.1259, 5.0677", \
"0.27808, 0.65136, 0.9048, 1.323, 2.0225, 3.1878, 5.1296", \
"0.36107, 0.73813, 0.99152, 1.4098, 2.1093, 3.2747, 5.2167", \
"0.4182, 0.7989, 1.0522, 1.4703, 2.1698, 3.3352, 5.2771", \
"0.45992, 0.8436, 1.098, 1.5158, 2.2152, 3.3806, 5.3225" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.057148, 0.56024, 0.91402, 1.4993, 2.4795, 4.1131, 6.8358", \
"0.058586, 0.56044, 0.91433, 1.4996, 2.4798, 4.1134, 6.8361", \
"0.059585, 0.56065, 0.91441, 1.4998, 2.4799, 4.1136, 6.8363", \
"0.063663, 0.56068, 0.91465, 1.4999, 2.4801, 4.1137, 6.8364", \
"0.072793, 0.56204, 0.91473, 1.5, 2.4801, 4.1137, 6.8364", \
"0.082992, 0.56433, 0.91652, 1.5001, 2.4801, 4.1137, 6.8363", \
"0.094743, 0.56603, 0.91816, 1.5017, 2.48, 4.1136, 6.8363" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.25292, 0.475, 0.62173, 0.86398, 1.2692, 1.9444, 3.0694", \
"0.29362, 0.51536, 0.66206, 0.90427, 1.3095, 1.9846, 3.1096", \
"0.32855, 0.55039, 0.69706, 0.93927, 1.3445, 2.0196, 3.1446", \
"0.39077, 0.61255, 0.7592, 1.0014, 1.4066, 2.0817, 3.2067", \
"0.48387, 0.70657, 0.85324, 1.0954, 1.5006, 2.1757, 3.3007", \
"0.55419, 0.77719, 0.92406, 1.1663, 1.5716, 2.2467, 3.3717", \
"0.61275, 0.83644, 0.98308, 1.2254, 1.6308, 2.306, 3.431" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.045569, 0.32078, 0.51975, 0.84937, 1.4017, 2.3223, 3.8567", \
"0.045511, 0.32068, 0.51978, 0.84931, 1.4017, 2.3223, 3.8567", \
"0.04583, 0.32078, 0.51973, 0.84935, 1.4017, 2.3223, 3.8567", \
"0.04629, 0.32089, 0.51982, 0.84946, 1.4018, 2.3224, 3.8567", \
"0.047332, 0.3213, 0.51998, 0.84951, 1.4018, 2.3224, 3.8568", \
"0.047401, 0.32151, 0.52028, 0.84993, 1.402, 2.3225, 3.8568", \
"0.048541, 0.32138, 0.52015, 0.84992, 1.4023, 2.3226, 3.8569" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.001427, 0.00165, 0.001664, 0.001672, 0.001677, 0.001675, 0.000389", \
"0.001301, 0.001522, 0.001542, 0.001553, 0.00156, 0.001558, 0.00029", \
"0.00123, 0.001442, 0.001468, 0.001485, 0.001495, 0.001495, 0.000243", \
"0.001158, 0.00136, 0.001394, 0.001418, 0.001433, 0.001437, 0.000219", \
"0.001118, 0.001294, 0.001333, 0.001365, 0.001387, 0.001398, 0.000261", \
"0.001115, 0.00127, 0.00131, 0.001345, 0.001372, 0.001387, 0.000337", \
"0.001129, 0.001265, 0.001305, 0.001342, 0.001372, 0.00139, 0.000426" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.00386, 0.004009, 0.00402, 0.004028, 0.004033, 0.004037, 0.00404", \
"0.003591, 0.003722, 0.00373, 0.003737, 0.003742, 0.003745, 0.003747", \
"0.003432, 0.003555, 0.003561, 0.003567, 0.003572, 0.003575, 0.003577", \
"0.003262, 0.003386, 0.003391, 0.003396, 0.0034, 0.003403, 0.003406", \
"0.003164, 0.003292, 0.003296, 0.003299, 0.003303, 0.003306, 0.003308", \
"0.003152, 0.003284, 0.003289, 0.003292, 0.003296, 0.003299, 0.003302", \
"0.003176, 0.003311, 0.003317, 0.00332, 0.003324, 0.003327, 0.003331" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0030744;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.1117, 0.40985, 0.53868, 0.63485" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.13101, 0.46183, 0.63299, 0.77148" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.002125, 0.001801, 0.00166, 0.001625, 0.001762, 0.00197, 0.002215" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.004891, 0.004784, 0.004743, 0.004701, 0.004699, 0.004741, 0.004803" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0014883;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.36837, 0.27977, 0.40167, 0.43631", \
"0.050692, 0.21303, 0.27398, 0.33493", \
"0, 0.21516, 0.38369, 0.44464", \
"0, 0.33706, 0.37769, 0.41832" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"-0.078936, -0.18651, -0.26778, -0.26179", \
"-0.20277, -0.28403, -0.3653, -0.33493", \
"-0.26179, -0.32274, -0.38369, -0.44464", \
"-0.29642, -0.33706, -0.37769, -0.41832" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.093257, -0.13389, -0.17452", \
"0.15208, 0, -0.091325, -0.11164", \
"0.17452, 0, 0, 0", \
"0.29642, 0.16853, 0, 0" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.15787, 0.27977, 0.40167, 0.43631", \
"0.30415, 0.42605, 0.54795, 0.55821", \
"0.43631, 0.53789, 0.63948, 0.74106", \
"0.59285, 0.67412, 0.75538, 0.83665" \
          );
        }
      }
    }
  }
  cell (mcs_dfrtspc_1) {
    /* dynamic cell: clock at least 0.0441 MHz at mos_ss_1.08V_125C (dynamic nodes hold) */
    area : 21.7728;
    cell_footprint : "mcs_dfrtspc";
    cell_leakage_power : 335.8;
    leakage_power () {
      value : 170.27;
      when : "!CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 272.23;
      when : "!CLK&!D&RESET_B";
    }
    leakage_power () {
      value : 192.4;
      when : "!CLK&D&!RESET_B";
    }
    leakage_power () {
      value : 462.18;
      when : "!CLK&D&RESET_B";
    }
    leakage_power () {
      value : 242.37;
      when : "CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 289.88;
      when : "CLK&!D&RESET_B";
    }
    leakage_power () {
      value : 264.49;
      when : "CLK&D&!RESET_B";
    }
    leakage_power () {
      value : 792.61;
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
"0.20496, 0.58714, 0.84048, 1.2585, 1.958, 3.1232, 5.0651", \
"0.23704, 0.61973, 0.8732, 1.2913, 1.9908, 3.1561, 5.0981", \
"0.26753, 0.65032, 0.90392, 1.3221, 2.0217, 3.187, 5.129", \
"0.32604, 0.70889, 0.96262, 1.381, 2.0807, 3.2461, 5.1882", \
"0.41513, 0.80245, 1.0562, 1.4747, 2.1745, 3.34, 5.2822", \
"0.47801, 0.87012, 1.1236, 1.542, 2.2418, 3.4074, 5.3495", \
"0.52485, 0.92049, 1.1755, 1.5936, 2.2933, 3.4588, 5.4009" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.070617, 0.56459, 0.91805, 1.5033, 2.4833, 4.117, 6.8397", \
"0.071096, 0.56473, 0.91817, 1.5034, 2.4836, 4.1173, 6.84", \
"0.071657, 0.56493, 0.91827, 1.5036, 2.4837, 4.1174, 6.8402", \
"0.072405, 0.56493, 0.91848, 1.5037, 2.4838, 4.1175, 6.8403", \
"0.081673, 0.56592, 0.9186, 1.5038, 2.4839, 4.1175, 6.8403", \
"0.092347, 0.56909, 0.92041, 1.5038, 2.4838, 4.1174, 6.8402", \
"0.10291, 0.57143, 0.92248, 1.5055, 2.4837, 4.1173, 6.8401" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.28803, 0.51364, 0.66073, 0.9033, 1.3088, 1.9842, 3.1095", \
"0.32806, 0.55361, 0.70071, 0.94325, 1.3488, 2.0242, 3.1494", \
"0.36134, 0.58681, 0.73384, 0.97638, 1.3819, 2.0573, 3.1825", \
"0.41916, 0.64474, 0.79181, 1.0343, 1.4398, 2.1152, 3.2405", \
"0.50791, 0.73491, 0.88196, 1.1245, 1.53, 2.2054, 3.3306", \
"0.57536, 0.80293, 0.95064, 1.1934, 1.599, 2.2744, 3.3997", \
"0.63239, 0.8603, 1.008, 1.2514, 1.6572, 2.3327, 3.4581" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.048351, 0.32225, 0.52084, 0.85028, 1.4025, 2.3231, 3.8574", \
"0.047967, 0.32219, 0.52084, 0.8503, 1.4025, 2.3231, 3.8574", \
"0.048542, 0.32232, 0.5208, 0.85026, 1.4025, 2.3231, 3.8574", \
"0.048302, 0.32229, 0.52084, 0.85026, 1.4025, 2.323, 3.8574", \
"0.04909, 0.3229, 0.52113, 0.8505, 1.4027, 2.3232, 3.8575", \
"0.050235, 0.32408, 0.52248, 0.85149, 1.403, 2.3233, 3.8575", \
"0.050352, 0.32403, 0.52311, 0.85239, 1.404, 2.3237, 3.8577" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.00102, 0.001247, 0.00127, 0.001285, 0.001295, 0.001295, -2.5e-05", \
"0.000953, 0.001175, 0.001201, 0.001218, 0.001228, 0.00123, -7e-05", \
"0.000912, 0.001122, 0.001152, 0.001172, 0.001185, 0.001188, -9.4e-05", \
"0.000872, 0.001064, 0.001099, 0.001126, 0.001144, 0.00115, -9.6e-05", \
"0.000847, 0.001012, 0.001051, 0.001084, 0.001108, 0.00112, -4.5e-05", \
"0.000844, 0.000987, 0.001026, 0.001062, 0.001091, 0.001107, 2.7e-05", \
"0.000854, 0.000977, 0.001016, 0.001054, 0.001085, 0.001104, 0.000111" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.00384, 0.003995, 0.004008, 0.004017, 0.004024, 0.004028, 0.004031", \
"0.003712, 0.003856, 0.003866, 0.003874, 0.00388, 0.003884, 0.003887", \
"0.0036, 0.003738, 0.003748, 0.003755, 0.00376, 0.003764, 0.003767", \
"0.003489, 0.003625, 0.003632, 0.003639, 0.003644, 0.003647, 0.00365", \
"0.003425, 0.003562, 0.003569, 0.003574, 0.003578, 0.003581, 0.003584", \
"0.003424, 0.003564, 0.003571, 0.003575, 0.003579, 0.003582, 0.003585", \
"0.00345, 0.003593, 0.003601, 0.003606, 0.00361, 0.003613, 0.003616" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (reset_DELAY_7x7) {
          values ( \
"0.12606, 0.34704, 0.49354, 0.73561, 1.1407, 1.8158, 2.9407", \
"0.16464, 0.3858, 0.53228, 0.77431, 1.1794, 1.8543, 2.9792", \
"0.20191, 0.42315, 0.56968, 0.81171, 1.2168, 1.8917, 3.0165", \
"0.2697, 0.49233, 0.63893, 0.88099, 1.2861, 1.9611, 3.0858", \
"0.36839, 0.59819, 0.74451, 0.98646, 1.3915, 2.0664, 3.1911", \
"0.4931, 0.73878, 0.88517, 1.1269, 1.5313, 2.2059, 3.3304", \
"0.61596, 0.8986, 1.0446, 1.2855, 1.6896, 2.3636, 3.4872" \
          );
        }
        fall_transition (reset_DELAY_7x7) {
          values ( \
"0.044376, 0.31956, 0.51878, 0.84876, 1.4013, 2.322, 3.8565", \
"0.043838, 0.3195, 0.51866, 0.84861, 1.4011, 2.3218, 3.8563", \
"0.044546, 0.31986, 0.51882, 0.84855, 1.401, 2.3217, 3.8562", \
"0.047863, 0.31986, 0.51883, 0.84864, 1.4011, 2.3217, 3.8562", \
"0.059276, 0.32152, 0.5193, 0.84879, 1.4011, 2.3217, 3.8561", \
"0.084166, 0.32758, 0.52275, 0.85049, 1.4018, 2.3217, 3.8561", \
"0.12628, 0.34542, 0.53161, 0.85529, 1.4049, 2.3237, 3.8568" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0030045;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.16962, 0.46183, 0.63299, 0.77148" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.13101, 0.46183, 0.63299, 0.77148" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.001438, 0.00142, 0.001387, 0.001439, 0.00161, 0.001809, 0.002024" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.005218, 0.005147, 0.005129, 0.005105, 0.005116, 0.005164, 0.005227" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0015891;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.10525, 0.27977, 0.33473, 0.43631", \
"0.050692, 0.21303, 0.27398, 0.33493", \
"0.087262, 0.21516, 0.38369, 0.44464", \
"0.14821, 0.33706, 0.37769, 0.41832" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"-0.10525, -0.27977, -0.33473, -0.34905", \
"-0.25346, -0.35504, -0.45663, -0.44657", \
"-0.34905, -0.43032, -0.51158, -0.59285", \
"-0.44464, -0.50559, -0.56654, -0.62749" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.026312, -0.093257, -0.13389, -0.17452", \
"0.15208, 0, 0, 0", \
"0.26179, 0.10758, 0, 0", \
"0.29642, 0.16853, 0, 0" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.18418, 0.3264, 0.46862, 0.52357", \
"0.35484, 0.49706, 0.54795, 0.66985", \
"0.52357, 0.64547, 0.76737, 0.74106", \
"0.74106, 0.84264, 0.94423, 0.83665" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0034293;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.026312, -0.093257, -0.13389, -0.087262", \
"0.25346, 0.071009, 0.091325, 0.11164", \
"0.6981, 0.43032, 0.25579, 0.29642", \
"1.4821, 1.0112, 0.75538, 0.62749" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.026312, 0.18651, 0.26778, 0.34905", \
"-0.10138, 0.071009, 0.091325, 0.22328", \
"-0.17452, 0, 0.1279, 0.14821", \
"-0.29642, 0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_reset_CONSTRAINT_4) {
          values ( \
"0.082745, 0.41289, 0.49821, 0.67903" \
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
