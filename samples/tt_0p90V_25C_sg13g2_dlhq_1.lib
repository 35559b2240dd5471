/*
 * osprey-latch: corner tt_0p90V_25C, process section mos_tt, VDD 0.9 V, 25 C, role typ
 * Tables, transitions and capacitances: this project's own ngspice runs on the kit's netlists.
 * Units, thresholds and table templates: the kit's shipped header (read, not retyped).
 */
library (osprey_latch_tt_0p90V_25C) {
  comment : "osprey-latch: corner tt_0p90V_25C, process section mos_tt, VDD 0.9 V, 25 C, role typ";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 0.9;
  nom_temperature : 25;
  default_operating_conditions : tt_0p90V_25C;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  voltage_map (VDD, 0.9);
  voltage_map (VSS, 0);
  operating_conditions (tt_0p90V_25C) {
    process : 1;
    voltage : 0.9;
    temperature : 25;
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_6x6_refined) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_9x11_refined) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_6_refined) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
  }

  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_footprint : "dlhq";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.332229, 0.338393, 0.34874, 0.366364, 0.397709, 0.455234, 0.536413, 0.670815, 0.89412, 1.26696, 1.88799", \
            "0.339043, 0.345241, 0.355567, 0.37324, 0.404617, 0.462027, 0.543195, 0.677236, 0.901269, 1.27369, 1.89495", \
            "0.351022, 0.357209, 0.367537, 0.38517, 0.416511, 0.47404, 0.55522, 0.689608, 0.912925, 1.28577, 1.9068", \
            "0.372292, 0.378466, 0.388803, 0.406432, 0.437777, 0.495278, 0.576426, 0.71089, 0.934243, 1.30704, 1.92808", \
            "0.41247, 0.418612, 0.428939, 0.446621, 0.477974, 0.535477, 0.616594, 0.75104, 0.974414, 1.34718, 1.96822", \
            "0.482302, 0.48851, 0.498822, 0.516447, 0.547788, 0.605392, 0.686702, 0.820171, 1.04415, 1.41686, 2.03805", \
            "0.591574, 0.597715, 0.608038, 0.625664, 0.656989, 0.714549, 0.79568, 0.930115, 1.15351, 1.52628, 2.14733", \
            "0.755928, 0.762136, 0.772455, 0.790068, 0.821401, 0.879011, 0.960296, 1.09378, 1.31767, 1.69071, 2.31182", \
            "0.997293, 1.00348, 1.01385, 1.0315, 1.06285, 1.12022, 1.20143, 1.33591, 1.55924, 1.93206, 2.55312" \
          );
        }
        rise_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301243, 0.0355491, 0.0460119, 0.0669733, 0.108249, 0.186857, 0.300607, 0.48903, 0.803876, 1.32542, 2.19822", \
            "0.0302866, 0.0356311, 0.0461042, 0.0672052, 0.107973, 0.186878, 0.300879, 0.488215, 0.802966, 1.32635, 2.19821", \
            "0.0300795, 0.0356678, 0.0460455, 0.0669536, 0.10825, 0.186841, 0.300595, 0.489032, 0.803871, 1.32541, 2.19822", \
            "0.0301147, 0.0356602, 0.0460299, 0.0669524, 0.108249, 0.186904, 0.300674, 0.488917, 0.803804, 1.32523, 2.19816", \
            "0.0301151, 0.0355273, 0.0461289, 0.0671827, 0.108199, 0.18672, 0.300877, 0.48873, 0.803751, 1.3252, 2.19816", \
            "0.0301243, 0.0355533, 0.0462772, 0.0669245, 0.108248, 0.186954, 0.300585, 0.487822, 0.803856, 1.32633, 2.19848", \
            "0.0301462, 0.035639, 0.0462517, 0.0672386, 0.108252, 0.186748, 0.300631, 0.48887, 0.803721, 1.3253, 2.19805", \
            "0.0301763, 0.0356102, 0.0462798, 0.0670267, 0.10826, 0.186942, 0.300877, 0.489014, 0.803882, 1.32566, 2.19803", \
            "0.0305312, 0.0358793, 0.0462715, 0.0671203, 0.108241, 0.187123, 0.300272, 0.488931, 0.803856, 1.3263, 2.19852" \
          );
        }
        cell_fall (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.292829, 0.298794, 0.308576, 0.324708, 0.35233, 0.401829, 0.471168, 0.585527, 0.776955, 1.09445, 1.62334", \
            "0.29924, 0.305198, 0.314976, 0.331123, 0.358771, 0.408197, 0.477939, 0.592274, 0.783322, 1.10082, 1.62985", \
            "0.310665, 0.316653, 0.326361, 0.342547, 0.370184, 0.419551, 0.489235, 0.603652, 0.794792, 1.11223, 1.64115", \
            "0.331013, 0.336842, 0.346568, 0.362934, 0.390574, 0.439848, 0.509334, 0.623848, 0.815007, 1.13265, 1.66168", \
            "0.369244, 0.375218, 0.384938, 0.401162, 0.428765, 0.478283, 0.547458, 0.662147, 0.853271, 1.17098, 1.70007", \
            "0.434542, 0.440497, 0.450243, 0.466275, 0.494065, 0.543361, 0.613254, 0.727538, 0.91849, 1.23631, 1.76563", \
            "0.532537, 0.538439, 0.548333, 0.564489, 0.591924, 0.641566, 0.711065, 0.825573, 1.0166, 1.33427, 1.86389", \
            "0.673546, 0.679493, 0.689256, 0.70542, 0.733095, 0.78258, 0.852152, 0.966429, 1.15749, 1.4756, 2.00514", \
            "0.865318, 0.87133, 0.881051, 0.89726, 0.924945, 0.974466, 1.04416, 1.15845, 1.34964, 1.66763, 2.19739" \
          );
        }
        fall_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281569, 0.0329774, 0.0419317, 0.0593642, 0.0926768, 0.156616, 0.24923, 0.403037, 0.660642, 1.09002, 1.80535", \
            "0.0281545, 0.0329974, 0.0420865, 0.0593611, 0.0926814, 0.156699, 0.249247, 0.402978, 0.660682, 1.08986, 1.80501", \
            "0.0280029, 0.0329007, 0.0419686, 0.0593862, 0.0926443, 0.15671, 0.249271, 0.402966, 0.660694, 1.08986, 1.80526", \
            "0.027997, 0.03298, 0.0420888, 0.0593724, 0.092679, 0.156707, 0.249208, 0.403067, 0.660472, 1.08986, 1.80549", \
            "0.0280043, 0.0327173, 0.042089, 0.0593878, 0.0926804, 0.156699, 0.249231, 0.402989, 0.660491, 1.09033, 1.80557", \
            "0.0279944, 0.0329411, 0.0420934, 0.0593651, 0.0926372, 0.156702, 0.249249, 0.402954, 0.660891, 1.09028, 1.80557", \
            "0.0278562, 0.0328945, 0.0419695, 0.0591923, 0.0926259, 0.156718, 0.249128, 0.402788, 0.660885, 1.08977, 1.80494", \
            "0.0282116, 0.0329366, 0.0421308, 0.0593555, 0.0926427, 0.156648, 0.249139, 0.403071, 0.6605, 1.09046, 1.80551", \
            "0.0282846, 0.0331789, 0.0420799, 0.0594195, 0.0926105, 0.15666, 0.249178, 0.402994, 0.6609, 1.09005, 1.80554" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.292667, 0.298905, 0.309288, 0.327007, 0.358327, 0.415901, 0.497191, 0.631299, 0.85475, 1.22702, 1.84805", \
            "0.299582, 0.305821, 0.316251, 0.333922, 0.365207, 0.422848, 0.503955, 0.637928, 0.861752, 1.23414, 1.85503", \
            "0.311524, 0.317846, 0.328199, 0.346075, 0.377299, 0.434983, 0.516019, 0.649761, 0.87387, 1.24602, 1.86709", \
            "0.332723, 0.338745, 0.349362, 0.366988, 0.398393, 0.455686, 0.537234, 0.671303, 0.894484, 1.26718, 1.88823", \
            "0.371532, 0.378165, 0.388357, 0.406288, 0.437271, 0.494937, 0.576166, 0.710505, 0.934063, 1.30632, 1.92731", \
            "0.441108, 0.447567, 0.457772, 0.475695, 0.506852, 0.564328, 0.645856, 0.779568, 1.00327, 1.37566, 1.99648", \
            "0.553282, 0.559528, 0.570077, 0.587642, 0.618839, 0.676537, 0.757805, 0.891622, 1.11507, 1.48781, 2.10878", \
            "0.726375, 0.732572, 0.743125, 0.760751, 0.791975, 0.849308, 0.930421, 1.06403, 1.28814, 1.66044, 2.28166", \
            "0.98082, 0.987355, 0.997685, 1.01543, 1.04674, 1.10424, 1.18555, 1.31951, 1.54334, 1.91548, 2.5366" \
          );
        }
        rise_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0305913, 0.0360339, 0.0465565, 0.0672766, 0.108317, 0.18714, 0.300021, 0.488951, 0.803139, 1.32622, 2.1985", \
            "0.0308631, 0.0360817, 0.0465287, 0.0672634, 0.10829, 0.187179, 0.300578, 0.487974, 0.802598, 1.32582, 2.19828", \
            "0.0307236, 0.0359544, 0.0465745, 0.0673692, 0.108298, 0.187257, 0.300579, 0.48809, 0.802325, 1.32635, 2.19791", \
            "0.0306613, 0.0360727, 0.0463361, 0.0672484, 0.108301, 0.186889, 0.300134, 0.488434, 0.803845, 1.32613, 2.1983", \
            "0.0307247, 0.0359387, 0.0465558, 0.0672117, 0.108314, 0.186954, 0.300578, 0.488985, 0.802857, 1.32599, 2.19819", \
            "0.0306115, 0.0360322, 0.046595, 0.0672414, 0.108303, 0.187282, 0.300937, 0.488623, 0.802211, 1.32609, 2.19825", \
            "0.0304197, 0.0358939, 0.046637, 0.0674701, 0.108331, 0.187185, 0.300407, 0.488668, 0.803874, 1.32536, 2.19825", \
            "0.0311357, 0.0361979, 0.0467458, 0.067526, 0.108354, 0.187109, 0.299991, 0.488424, 0.803805, 1.32654, 2.19842", \
            "0.0313857, 0.0366257, 0.0471836, 0.0677305, 0.108418, 0.187305, 0.30078, 0.488741, 0.802816, 1.32587, 2.19833" \
          );
        }
        cell_fall (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.309032, 0.315129, 0.325028, 0.341361, 0.368863, 0.418202, 0.487395, 0.601897, 0.792635, 1.10996, 1.63894", \
            "0.315898, 0.321988, 0.331874, 0.34808, 0.375734, 0.425109, 0.494584, 0.608455, 0.799448, 1.11684, 1.646", \
            "0.328018, 0.334273, 0.344192, 0.360387, 0.387903, 0.437337, 0.506724, 0.620671, 0.811657, 1.12903, 1.65823", \
            "0.349799, 0.355883, 0.365943, 0.381933, 0.409516, 0.458903, 0.528123, 0.642584, 0.83331, 1.15073, 1.67974", \
            "0.390264, 0.396338, 0.406209, 0.422443, 0.45001, 0.49944, 0.568843, 0.682752, 0.873795, 1.19122, 1.72034", \
            "0.461202, 0.467339, 0.477201, 0.493183, 0.520989, 0.570404, 0.639608, 0.753856, 0.944778, 1.2621, 1.79138", \
            "0.570873, 0.577079, 0.586977, 0.60316, 0.630806, 0.680056, 0.749622, 0.863653, 1.05467, 1.37199, 1.90142", \
            "0.732852, 0.738908, 0.74877, 0.764914, 0.79255, 0.842059, 0.91141, 1.0256, 1.2167, 1.53421, 2.06344", \
            "0.957403, 0.963406, 0.973321, 0.989597, 1.01719, 1.06663, 1.13604, 1.2501, 1.44141, 1.759, 2.28837" \
          );
        }
        fall_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287719, 0.033567, 0.0426911, 0.0596333, 0.0927935, 0.156665, 0.249232, 0.402876, 0.66088, 1.09053, 1.80534", \
            "0.0288766, 0.0336079, 0.0426915, 0.059686, 0.0927436, 0.156744, 0.249169, 0.403007, 0.660348, 1.0904, 1.8055", \
            "0.0287698, 0.03358, 0.0426966, 0.0596885, 0.0927921, 0.15675, 0.249087, 0.402924, 0.660882, 1.09057, 1.80555", \
            "0.0289012, 0.0336703, 0.042611, 0.059637, 0.0926431, 0.156644, 0.249243, 0.402963, 0.660909, 1.0901, 1.80557", \
            "0.0287713, 0.0336134, 0.0427028, 0.0596933, 0.0926531, 0.156588, 0.249037, 0.403027, 0.660576, 1.09027, 1.80513", \
            "0.0288929, 0.0336145, 0.0425877, 0.059646, 0.0927977, 0.156576, 0.249245, 0.402914, 0.660893, 1.09041, 1.80547", \
            "0.0288173, 0.0336358, 0.0426021, 0.0596685, 0.0927984, 0.156745, 0.249123, 0.402908, 0.66043, 1.08974, 1.80499", \
            "0.0289107, 0.0337345, 0.0426096, 0.0597091, 0.0928085, 0.156723, 0.249075, 0.402783, 0.66084, 1.09045, 1.80555", \
            "0.0288449, 0.0337476, 0.0426279, 0.0597309, 0.0928108, 0.156557, 0.249183, 0.402983, 0.660609, 1.09031, 1.80563" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00270261;
      rise_capacitance : 0.00270348;
      fall_capacitance : 0.00270174;
      rise_capacitance_range (0.00269761, 0.00271249);
      fall_capacitance_range (0.00269969, 0.00270527);
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_6x6_refined) {
          index_1 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          values ( \
            "0.198323, 0.183041, 0.164116, 0.201092, 0.321101, 0.527527", \
            "0.217351, 0.201679, 0.183136, 0.217634, 0.331133, 0.525749", \
            "0.27602, 0.259981, 0.241055, 0.267574, 0.363588, 0.534254", \
            "0.414743, 0.398859, 0.377303, 0.38569, 0.444664, 0.563064", \
            "0.616953, 0.601467, 0.57644, 0.562867, 0.58601, 0.65335", \
            "0.855863, 0.839952, 0.811098, 0.779042, 0.775175, 0.807256" \
          );
        }
        fall_constraint (CONSTRAINT_6x6_refined) {
          index_1 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10415, 0.0851095, 0.0334939, -0.0972498, -0.259215, -0.417278", \
            "0.121242, 0.102422, 0.050606, -0.0799263, -0.241905, -0.402212", \
            "0.175505, 0.157122, 0.104891, -0.0250125, -0.187813, -0.350691", \
            "0.302785, 0.285015, 0.231408, 0.100192, -0.0685752, -0.238969", \
            "0.479661, 0.4613, 0.405918, 0.270206, 0.0943344, -0.0842621", \
            "0.673483, 0.654347, 0.596231, 0.455099, 0.27067, 0.0831662" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_6x6_refined) {
          index_1 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.180086, -0.164225, -0.144919, -0.116607, -0.0624479, -0.00768909", \
            "-0.198242, -0.183053, -0.163988, -0.136511, -0.0810862, -0.026294", \
            "-0.257554, -0.243354, -0.223829, -0.195684, -0.141383, -0.0851324", \
            "-0.399192, -0.383997, -0.362365, -0.334253, -0.282586, -0.226411", \
            "-0.603559, -0.588726, -0.563037, -0.530781, -0.483341, -0.42906", \
            "-0.843016, -0.828136, -0.798561, -0.757106, -0.711071, -0.660003" \
          );
        }
        fall_constraint (CONSTRAINT_6x6_refined) {
          index_1 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0771797, -0.0604084, -0.008412, 0.120237, 0.290967, 0.476989", \
            "-0.0957147, -0.0790416, -0.0270162, 0.101957, 0.272849, 0.458384", \
            "-0.151891, -0.135477, -0.0835553, 0.0457138, 0.216532, 0.400816", \
            "-0.283658, -0.265814, -0.21312, -0.0816749, 0.0898827, 0.274485", \
            "-0.462581, -0.44424, -0.38988, -0.254436, -0.0773186, 0.10805", \
            "-0.656634, -0.638609, -0.581568, -0.440208, -0.25647, -0.0653147" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00310899;
      rise_capacitance : 0.00310876;
      fall_capacitance : 0.00310923;
      rise_capacitance_range (0.00310703, 0.00310977);
      fall_capacitance_range (0.00310843, 0.00310983);
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_6_refined) {
          index_1 ("0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074");
          values ("0.16013, 0.166917, 0.284167, 0.8606, 2.105, 4.179");
        }
      }
    }
  }

}
