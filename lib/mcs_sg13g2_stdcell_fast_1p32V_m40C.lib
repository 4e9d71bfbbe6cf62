library (mcs_sg13g2_stdcell_fast_1p32V_m40C) {
  comment : "mcs TSPC cells for IHP SG13G2, characterised with ngspice (mos_ff) on Magic-extracted netlists by mcs.characterise";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (mcs_sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : mcs_sg13g2_stdcell_fast_1p32V_m40C;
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
    cell_leakage_power : 1.8368e+05;
    leakage_power () {
      value : 2.449e+05;
      when : "!CLK&!D";
    }
    leakage_power () {
      value : 2.4491e+05;
      when : "!CLK&D";
    }
    leakage_power () {
      value : 119.55;
      when : "CLK&!D";
    }
    leakage_power () {
      value : 2.4481e+05;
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
"0.061869, 0.20493, 0.30177, 0.46164, 0.72916, 1.1749, 1.9178", \
"0.089573, 0.23331, 0.33022, 0.49019, 0.7578, 1.2036, 1.9465", \
"0.10748, 0.25182, 0.34879, 0.50879, 0.77639, 1.2222, 1.9651", \
"0.1242, 0.27106, 0.36808, 0.52805, 0.79569, 1.2415, 1.9844", \
"0.12862, 0.27958, 0.37663, 0.53719, 0.80473, 1.2505, 1.9934", \
"0.11045, 0.26726, 0.36382, 0.52386, 0.79196, 1.2376, 1.9804", \
"0.076136, 0.23993, 0.33595, 0.49552, 0.7632, 1.2093, 1.9519" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.027741, 0.21967, 0.35814, 0.58762, 0.97153, 1.6119, 2.6791", \
"0.027523, 0.21977, 0.35826, 0.58767, 0.97157, 1.6119, 2.6792", \
"0.031762, 0.21969, 0.35826, 0.58769, 0.97163, 1.6119, 2.6792", \
"0.037979, 0.22123, 0.35917, 0.58773, 0.97156, 1.6119, 2.6791", \
"0.046375, 0.22234, 0.36036, 0.58917, 0.97249, 1.6119, 2.679", \
"0.054043, 0.22381, 0.36084, 0.58988, 0.97317, 1.6128, 2.679", \
"0.063925, 0.22637, 0.36145, 0.59016, 0.9738, 1.6133, 2.6797" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.10461, 0.18981, 0.24607, 0.33898, 0.49457, 0.75378, 1.1858", \
"0.13207, 0.21742, 0.27363, 0.36659, 0.52218, 0.78137, 1.2133", \
"0.14948, 0.23571, 0.29203, 0.38501, 0.54057, 0.79976, 1.2317", \
"0.17365, 0.26036, 0.31669, 0.40967, 0.56523, 0.82444, 1.2565", \
"0.20642, 0.29403, 0.35034, 0.44327, 0.59888, 0.85817, 1.2902", \
"0.22928, 0.3182, 0.3745, 0.46746, 0.623, 0.88226, 1.3143", \
"0.24735, 0.33679, 0.39317, 0.48612, 0.64164, 0.90084, 1.3329" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.023556, 0.12682, 0.20523, 0.33546, 0.55355, 0.91744, 1.5239", \
"0.025566, 0.12678, 0.20519, 0.33538, 0.55331, 0.91729, 1.5239", \
"0.021797, 0.12719, 0.2054, 0.33545, 0.55343, 0.91731, 1.5239", \
"0.026401, 0.12721, 0.20553, 0.33569, 0.55352, 0.91736, 1.5239", \
"0.024278, 0.12742, 0.20553, 0.33563, 0.55373, 0.91752, 1.524", \
"0.026344, 0.12774, 0.20568, 0.33552, 0.55384, 0.91755, 1.524", \
"0.027404, 0.1281, 0.20589, 0.33567, 0.55378, 0.91762, 1.5241" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.001922, 0.00233, 0.002363, 0.002384, 0.002397, 0.002405, 0.002334", \
"0.001687, 0.00203, 0.002081, 0.002116, 0.002138, 0.002153, 0.002088", \
"0.001672, 0.001955, 0.002014, 0.002058, 0.002088, 0.002108, 0.002049", \
"0.00176, 0.001952, 0.002015, 0.002069, 0.002109, 0.002136, 0.002089", \
"0.002039, 0.002089, 0.002146, 0.002203, 0.002251, 0.002287, 0.00226", \
"0.00228, 0.002209, 0.002254, 0.002305, 0.002354, 0.002392, 0.002378", \
"0.002449, 0.002202, 0.002231, 0.002272, 0.002315, 0.002351, 0.002346" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.005523, 0.005722, 0.005741, 0.005754, 0.005764, 0.00577, 0.005774", \
"0.005029, 0.005204, 0.005219, 0.005231, 0.005239, 0.005246, 0.00525", \
"0.004963, 0.005122, 0.005135, 0.005145, 0.005152, 0.005159, 0.005163", \
"0.005116, 0.005296, 0.005309, 0.005319, 0.005328, 0.005336, 0.005342", \
"0.005935, 0.00613, 0.006146, 0.006159, 0.006169, 0.006178, 0.006186", \
"0.006987, 0.007179, 0.007198, 0.00721, 0.007221, 0.00723, 0.007238", \
"0.008129, 0.008302, 0.008322, 0.008335, 0.008345, 0.008354, 0.008363" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0034207;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.050046, 0.16182, 0.13737, 0.054056" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.054668, 0.18761, 0.32517, 0.73518" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.003223, 0.002622, 0.002892, 0.003873, 0.006741, 0.01034, 0.012673" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.007447, 0.007416, 0.007476, 0.007798, 0.00868, 0.009663, 0.010696" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0017978;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.039468, 0.11657, 0.13389, 0.21816", \
"0.050692, 0.14202, 0.18265, 0.16746", \
"0.087262, 0.21516, 0.25579, 0.29642", \
"0.22232, 0.42132, 0.47211, 0.41832" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"-0.026312, -0.046629, 0, 0.087262", \
"-0.076038, -0.10651, -0.045663, 0", \
"-0.17452, -0.16137, -0.1279, -0.074106", \
"-0.29642, -0.33706, -0.28327, -0.31374" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.046629, -0.066945, -0.17452", \
"0.050692, -0.035504, -0.091325, -0.16746", \
"0.043631, -0.10758, -0.1279, -0.22232", \
"0, -0.16853, -0.28327, -0.41832" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.052624, 0.13989, 0.16736, 0.17452", \
"0.15208, 0.21303, 0.22831, 0.27911", \
"0.21816, 0.32274, 0.31974, 0.37053", \
"0.37053, 0.42132, 0.47211, 0.52291" \
          );
        }
      }
    }
  }
  cell (mcs_dfrtspc_1) {
    /* dynamic cell: clock at least 0.0441 MHz at mos_ss_1.08V_125C (dynamic nodes hold) */
    area : 21.7728;
    cell_footprint : "mcs_dfrtspc";
    cell_leakage_power : 33331;
    leakage_power () {
      value : 141.54;
      when : "!CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 10553;
      when : "!CLK&!D&RESET_B";
    }
    leakage_power () {
      value : 129.3;
      when : "!CLK&D&!RESET_B";
    }
    leakage_power () {
      value : 10579;
      when : "!CLK&D&RESET_B";
    }
    leakage_power () {
      value : 168.8;
      when : "CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 152.32;
      when : "CLK&!D&RESET_B";
    }
    leakage_power () {
      value : 156.56;
      when : "CLK&D&!RESET_B";
    }
    leakage_power () {
      value : 2.4477e+05;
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
"0.082447, 0.2306, 0.32756, 0.48755, 0.75515, 1.2009, 1.9438", \
"0.10815, 0.25616, 0.35318, 0.51323, 0.78089, 1.2267, 1.9696", \
"0.12773, 0.27644, 0.37354, 0.53364, 0.80136, 1.2472, 1.9902", \
"0.14821, 0.30026, 0.39737, 0.55744, 0.82512, 1.271, 2.014", \
"0.15984, 0.31546, 0.41294, 0.57387, 0.84146, 1.2873, 2.0302", \
"0.14724, 0.30941, 0.40628, 0.56667, 0.83523, 1.2809, 2.0238", \
"0.11853, 0.288, 0.38438, 0.54424, 0.81234, 1.2587, 2.0015" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
"0.031905, 0.22137, 0.35965, 0.58886, 0.97286, 1.6132, 2.6804", \
"0.031432, 0.22147, 0.3597, 0.58894, 0.97292, 1.6133, 2.6805", \
"0.034232, 0.2216, 0.35963, 0.58899, 0.97288, 1.6132, 2.6805", \
"0.040606, 0.22304, 0.36052, 0.58902, 0.97288, 1.6132, 2.6804", \
"0.048692, 0.22479, 0.36237, 0.59085, 0.97387, 1.613, 2.6803", \
"0.056425, 0.22643, 0.36277, 0.59168, 0.97493, 1.6142, 2.6802", \
"0.066364, 0.22949, 0.36369, 0.59192, 0.97563, 1.615, 2.6811" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
"0.11518, 0.2033, 0.25969, 0.3528, 0.50849, 0.76777, 1.1998", \
"0.1405, 0.22831, 0.28479, 0.37788, 0.53353, 0.79283, 1.2249", \
"0.15696, 0.2455, 0.3019, 0.39492, 0.55062, 0.80991, 1.242", \
"0.18131, 0.26891, 0.32562, 0.4189, 0.57463, 0.83394, 1.266", \
"0.21244, 0.30187, 0.35844, 0.45188, 0.60813, 0.86765, 1.2998", \
"0.23683, 0.32629, 0.38282, 0.47607, 0.6322, 0.89218, 1.3244", \
"0.2544, 0.34536, 0.40187, 0.4951, 0.6511, 0.91097, 1.3436" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
"0.026518, 0.1275, 0.20569, 0.33571, 0.55372, 0.91753, 1.524", \
"0.023213, 0.12767, 0.20585, 0.33585, 0.55395, 0.91765, 1.5241", \
"0.022843, 0.1275, 0.20567, 0.33588, 0.55372, 0.91759, 1.524", \
"0.025608, 0.12837, 0.20651, 0.33633, 0.554, 0.91764, 1.5241", \
"0.027268, 0.12816, 0.2065, 0.33699, 0.55514, 0.91841, 1.5243", \
"0.028144, 0.1281, 0.2063, 0.3368, 0.55528, 0.91892, 1.525", \
"0.02878, 0.12846, 0.20635, 0.33663, 0.55513, 0.91922, 1.5254" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
"0.001435, 0.001812, 0.001857, 0.001887, 0.001907, 0.001919, 0.00185", \
"0.001296, 0.001578, 0.001632, 0.00167, 0.001696, 0.001713, 0.001649", \
"0.001265, 0.001504, 0.001566, 0.001614, 0.001649, 0.001671, 0.001614", \
"0.001337, 0.001484, 0.001547, 0.001602, 0.001646, 0.001676, 0.001629", \
"0.001591, 0.001584, 0.001636, 0.001691, 0.001741, 0.00178, 0.001753", \
"0.001846, 0.00171, 0.001747, 0.001794, 0.001842, 0.001883, 0.00187", \
"0.002061, 0.001775, 0.001795, 0.001831, 0.001872, 0.001909, 0.001904" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
"0.005658, 0.005878, 0.005902, 0.005918, 0.005929, 0.005937, 0.005942", \
"0.005309, 0.005529, 0.005549, 0.005564, 0.005574, 0.005582, 0.005586", \
"0.005264, 0.00548, 0.005497, 0.00551, 0.005519, 0.005527, 0.005532", \
"0.005506, 0.005678, 0.005695, 0.005707, 0.005717, 0.005724, 0.00573", \
"0.006284, 0.006486, 0.006505, 0.006519, 0.00653, 0.006539, 0.006547", \
"0.007324, 0.007508, 0.007529, 0.007543, 0.007555, 0.007564, 0.007573", \
"0.008422, 0.008607, 0.00863, 0.008645, 0.008657, 0.008666, 0.008675" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (reset_DELAY_7x7) {
          values ( \
"0.051943, 0.13721, 0.19347, 0.28637, 0.44185, 0.70102, 1.133", \
"0.082406, 0.16866, 0.22496, 0.31789, 0.4734, 0.73257, 1.1645", \
"0.10279, 0.19161, 0.24785, 0.34073, 0.49622, 0.75538, 1.1873", \
"0.12515, 0.21857, 0.2748, 0.36761, 0.52299, 0.7821, 1.214", \
"0.1384, 0.24078, 0.29682, 0.38959, 0.54498, 0.80382, 1.2356", \
"0.10886, 0.23072, 0.28713, 0.37923, 0.53411, 0.79281, 1.2243", \
"-0.040652, 0.11546, 0.17607, 0.26793, 0.42143, 0.67912, 1.11" \
          );
        }
        fall_transition (reset_DELAY_7x7) {
          values ( \
"0.02015, 0.12668, 0.20512, 0.33507, 0.55331, 0.91723, 1.5238", \
"0.020206, 0.1268, 0.20512, 0.33518, 0.55343, 0.91733, 1.5238", \
"0.028389, 0.12724, 0.20518, 0.33513, 0.55338, 0.91727, 1.5238", \
"0.033942, 0.12871, 0.20599, 0.33553, 0.55341, 0.91727, 1.5238", \
"0.041255, 0.13333, 0.20827, 0.33688, 0.5544, 0.91769, 1.5237", \
"0.059449, 0.14566, 0.21489, 0.33965, 0.55565, 0.91882, 1.5246", \
"0.090414, 0.17766, 0.23577, 0.3497, 0.55958, 0.92087, 1.5262" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0032514;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.073158, 0.18761, 0.18432, 0.12217" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          values ( \
"0.054668, 0.18761, 0.32517, 0.66707" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7) {
          values ( \
"0.002285, 0.00218, 0.002444, 0.003261, 0.00561, 0.008724, 0.012246" \
          );
        }
        fall_power (passive_POWER_7) {
          values ( \
"0.008081, 0.008155, 0.008233, 0.008564, 0.009445, 0.010422, 0.011448" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0019434;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.039468, 0.11657, 0.13389, 0.17452", \
"0.050692, 0.14202, 0.13699, 0.16746", \
"0.13089, 0.21516, 0.25579, 0.22232", \
"0.29642, 0.42132, 0.37769, 0.41832" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"-0.039468, -0.093257, -0.066945, 0", \
"-0.10138, -0.14202, -0.091325, -0.055821", \
"-0.17452, -0.21516, -0.19184, -0.14821", \
"-0.29642, -0.33706, -0.37769, -0.31374" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0, -0.023314, -0.066945, -0.087262", \
"0.050692, 0, -0.045663, -0.11164", \
"0.043631, -0.053789, -0.063948, -0.22232", \
"0.074106, -0.084264, -0.18885, -0.31374" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
"0.078936, 0.1632, 0.20084, 0.21816", \
"0.17742, 0.21303, 0.27398, 0.27911", \
"0.26179, 0.32274, 0.31974, 0.37053", \
"0.37053, 0.42132, 0.47211, 0.52291" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0039321;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0, 0.023314, 0.10042, 0.21816", \
"0.25346, 0.14202, 0.22831, 0.33493", \
"0.65447, 0.37653, 0.44763, 0.59285", \
"1.2598, 0.84264, 0.84981, 1.0458" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
"0.013156, 0.069943, 0.10042, 0.17452", \
"-0.025346, 0.035504, 0.045663, 0.11164", \
"-0.043631, 0.053789, 0.063948, 0.14821", \
"-0.074106, 0, 0.094423, 0.10458" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_reset_CONSTRAINT_4) {
          values ( \
"0.040801, 0.12506, 0.005, 0.005" \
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
