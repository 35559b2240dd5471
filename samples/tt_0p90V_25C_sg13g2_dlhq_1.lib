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
            "0.29259, 0.298924, 0.309343, 0.327094, 0.358291, 0.4159, 0.496949, 0.631349, 0.85474, 1.2272, 1.84785", \
            "0.299438, 0.305861, 0.316298, 0.333984, 0.365206, 0.422839, 0.504163, 0.638053, 0.8617, 1.23416, 1.85495", \
            "0.311591, 0.317852, 0.328311, 0.345968, 0.377153, 0.434894, 0.516034, 0.64989, 0.873549, 1.2461, 1.867", \
            "0.332609, 0.338894, 0.349289, 0.367018, 0.398516, 0.45596, 0.536929, 0.67136, 0.89489, 1.26704, 1.88802", \
            "0.371828, 0.37804, 0.388581, 0.406019, 0.437411, 0.494887, 0.576155, 0.710479, 0.933831, 1.30611, 1.92712", \
            "0.441173, 0.447104, 0.457997, 0.475428, 0.506959, 0.564345, 0.645556, 0.779603, 1.00316, 1.37536, 1.9965", \
            "0.553376, 0.559538, 0.569881, 0.587649, 0.618987, 0.676507, 0.757668, 0.892049, 1.11464, 1.48788, 2.10866", \
            "0.726069, 0.732637, 0.743096, 0.760751, 0.792051, 0.849288, 0.930593, 1.06432, 1.28831, 1.66108, 2.28172", \
            "0.980808, 0.987153, 0.997663, 1.01532, 1.04678, 1.10422, 1.18554, 1.31894, 1.5433, 1.91552, 2.53656" \
          );
        }
        rise_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0306568, 0.0360826, 0.0465443, 0.0671911, 0.108282, 0.187152, 0.300634, 0.488985, 0.803165, 1.32612, 2.19839", \
            "0.0306629, 0.0360794, 0.0465673, 0.0674087, 0.108293, 0.187125, 0.30074, 0.489232, 0.802813, 1.32582, 2.19789", \
            "0.0303045, 0.0360701, 0.046571, 0.0672448, 0.108297, 0.18716, 0.300579, 0.488154, 0.803557, 1.32612, 2.19845", \
            "0.0305883, 0.0360074, 0.0465791, 0.0672107, 0.108314, 0.187118, 0.300608, 0.48876, 0.802825, 1.32633, 2.19851", \
            "0.0306377, 0.0359824, 0.0463907, 0.0671418, 0.108293, 0.187146, 0.300591, 0.488984, 0.803362, 1.32643, 2.1982", \
            "0.0306136, 0.0360211, 0.0465957, 0.0674305, 0.108285, 0.18729, 0.300367, 0.489255, 0.802283, 1.32613, 2.19828", \
            "0.0306814, 0.0360826, 0.0466048, 0.0674657, 0.108325, 0.187241, 0.300986, 0.488882, 0.803934, 1.32563, 2.19793", \
            "0.0311405, 0.0362869, 0.046557, 0.0673323, 0.108364, 0.1871, 0.299982, 0.488971, 0.802818, 1.32586, 2.19843", \
            "0.0313672, 0.0368144, 0.0471333, 0.0677938, 0.108496, 0.187291, 0.300737, 0.487637, 0.802949, 1.32586, 2.19833" \
          );
        }
        cell_fall (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.309098, 0.315296, 0.325029, 0.341262, 0.368935, 0.4183, 0.487668, 0.601546, 0.792679, 1.10973, 1.63905", \
            "0.315982, 0.322045, 0.331874, 0.348152, 0.375847, 0.4251, 0.494551, 0.608591, 0.799127, 1.11684, 1.646", \
            "0.328059, 0.334243, 0.344192, 0.360402, 0.387943, 0.437346, 0.506738, 0.620874, 0.811276, 1.12912, 1.65822", \
            "0.34983, 0.355779, 0.365715, 0.381986, 0.40954, 0.459035, 0.528302, 0.642127, 0.832886, 1.15075, 1.67972", \
            "0.390259, 0.396389, 0.406232, 0.422281, 0.450018, 0.499425, 0.568844, 0.682835, 0.873572, 1.19117, 1.72029", \
            "0.46121, 0.467343, 0.477201, 0.493382, 0.521045, 0.570404, 0.639581, 0.753916, 0.944844, 1.26211, 1.79119", \
            "0.570942, 0.576798, 0.586972, 0.603194, 0.630795, 0.680001, 0.749591, 0.863491, 1.05471, 1.37199, 1.90122", \
            "0.732857, 0.738797, 0.748559, 0.765079, 0.792761, 0.841979, 0.911537, 1.0256, 1.21638, 1.53409, 2.06367", \
            "0.957404, 0.963406, 0.973321, 0.989234, 1.0168, 1.06663, 1.13604, 1.2501, 1.44141, 1.75887, 2.28837" \
          );
        }
        fall_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288489, 0.0336046, 0.0426908, 0.0596868, 0.0928155, 0.156714, 0.249172, 0.403037, 0.660813, 1.08993, 1.80534", \
            "0.0287684, 0.0335683, 0.0426915, 0.059637, 0.0927522, 0.156744, 0.249079, 0.402988, 0.660732, 1.0904, 1.80557", \
            "0.0287672, 0.0335692, 0.0426966, 0.0596875, 0.0927362, 0.156647, 0.249087, 0.402822, 0.660785, 1.09056, 1.80558", \
            "0.0289137, 0.033675, 0.0426983, 0.059631, 0.0927388, 0.156568, 0.249141, 0.402959, 0.660599, 1.09042, 1.80555", \
            "0.0287891, 0.0336251, 0.0427025, 0.0596264, 0.0927426, 0.156572, 0.249036, 0.402993, 0.660884, 1.09049, 1.80533", \
            "0.028868, 0.0336316, 0.0425871, 0.0596443, 0.0927649, 0.156576, 0.249236, 0.402977, 0.660869, 1.09041, 1.80548", \
            "0.0288182, 0.0335787, 0.0426041, 0.0596968, 0.092798, 0.156746, 0.249075, 0.402935, 0.660435, 1.08983, 1.8049", \
            "0.0290445, 0.033656, 0.0425916, 0.0597065, 0.0926562, 0.156758, 0.249042, 0.402783, 0.660845, 1.0904, 1.80557", \
            "0.0288575, 0.0337476, 0.0426279, 0.0596227, 0.0927749, 0.156557, 0.249183, 0.402983, 0.660622, 1.09031, 1.80563" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00287265;
      rise_capacitance : 0.00307543;
      fall_capacitance : 0.00266988;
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
      capacitance : 0.00280458;
      rise_capacitance : 0.00349017;
      fall_capacitance : 0.002119;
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
