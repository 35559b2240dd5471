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
            "0.332334, 0.338506, 0.348822, 0.366451, 0.397812, 0.455255, 0.53643, 0.670237, 0.894149, 1.26694, 1.88827", \
            "0.339103, 0.345281, 0.355596, 0.373226, 0.404595, 0.462003, 0.543203, 0.676947, 0.900925, 1.27363, 1.89497", \
            "0.351055, 0.357226, 0.367542, 0.385171, 0.41653, 0.473972, 0.55513, 0.688998, 0.912752, 1.28586, 1.90697", \
            "0.372217, 0.378396, 0.388709, 0.406341, 0.437692, 0.495126, 0.576318, 0.710055, 0.93404, 1.30673, 1.92809", \
            "0.412409, 0.418591, 0.428902, 0.446541, 0.477911, 0.535347, 0.6165, 0.750342, 0.97421, 1.34708, 1.96836", \
            "0.4824, 0.488575, 0.49889, 0.516526, 0.547897, 0.605328, 0.686493, 0.820294, 1.04408, 1.41698, 2.03833", \
            "0.59189, 0.598057, 0.60838, 0.626013, 0.657353, 0.714803, 0.795947, 0.929783, 1.15364, 1.5266, 2.14763", \
            "0.756489, 0.762663, 0.772988, 0.790623, 0.82199, 0.87942, 0.96058, 1.09432, 1.31822, 1.6913, 2.31239", \
            "0.99748, 1.00367, 1.01399, 1.03163, 1.06299, 1.12042, 1.20159, 1.33543, 1.55932, 1.9322, 2.55336" \
          );
        }
        rise_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296432, 0.0351665, 0.0458428, 0.0668195, 0.107818, 0.186666, 0.299869, 0.487498, 0.801799, 1.32597, 2.19846", \
            "0.0297617, 0.0352367, 0.0458619, 0.0667928, 0.107852, 0.186633, 0.299705, 0.487592, 0.80145, 1.32619, 2.19851", \
            "0.0296466, 0.0351664, 0.0458412, 0.0668189, 0.10781, 0.186669, 0.299908, 0.48729, 0.802071, 1.32521, 2.19799", \
            "0.0297539, 0.0351841, 0.0458595, 0.0667991, 0.107788, 0.186611, 0.299691, 0.487592, 0.801419, 1.32618, 2.19851", \
            "0.0297505, 0.0351897, 0.0458401, 0.0668457, 0.107863, 0.186588, 0.299894, 0.487419, 0.801891, 1.32586, 2.19842", \
            "0.0297128, 0.0352239, 0.0458487, 0.0668463, 0.107868, 0.186552, 0.299863, 0.487509, 0.802025, 1.326, 2.19848", \
            "0.029762, 0.0351955, 0.0458648, 0.0668536, 0.107784, 0.186669, 0.299867, 0.487558, 0.801814, 1.32605, 2.19841", \
            "0.0297037, 0.0352192, 0.0458824, 0.0668668, 0.107878, 0.186576, 0.299724, 0.487497, 0.801993, 1.32566, 2.19794", \
            "0.0299176, 0.0353845, 0.0459772, 0.0669253, 0.10791, 0.186582, 0.29989, 0.487443, 0.801883, 1.32563, 2.19817" \
          );
        }
        cell_fall (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.292913, 0.298854, 0.308623, 0.324768, 0.352416, 0.401844, 0.471282, 0.585581, 0.776523, 1.09435, 1.62343", \
            "0.29936, 0.305295, 0.315064, 0.331224, 0.358866, 0.408307, 0.477686, 0.591944, 0.782946, 1.10106, 1.6299", \
            "0.310791, 0.316732, 0.326504, 0.342653, 0.370288, 0.41971, 0.489154, 0.603397, 0.794381, 1.11232, 1.64146", \
            "0.331047, 0.336984, 0.346755, 0.362906, 0.390533, 0.439983, 0.509395, 0.623669, 0.814631, 1.13275, 1.6617", \
            "0.369328, 0.375255, 0.385028, 0.401169, 0.428804, 0.478244, 0.547644, 0.661877, 0.852873, 1.17103, 1.70007", \
            "0.434645, 0.440579, 0.450346, 0.466498, 0.494134, 0.543563, 0.613011, 0.72725, 0.918233, 1.23626, 1.76564", \
            "0.532956, 0.538886, 0.548643, 0.564815, 0.592451, 0.641901, 0.711339, 0.825575, 1.01665, 1.33457, 1.86432", \
            "0.673939, 0.679855, 0.689645, 0.705793, 0.733442, 0.782858, 0.852328, 0.966618, 1.15768, 1.47587, 2.00558", \
            "0.865623, 0.871575, 0.881357, 0.897517, 0.925181, 0.974633, 1.04409, 1.15837, 1.34949, 1.66787, 2.19756" \
          );
        }
        fall_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0276484, 0.0325776, 0.0417745, 0.0591316, 0.0924498, 0.156449, 0.248957, 0.402519, 0.660168, 1.08953, 1.805", \
            "0.0276375, 0.0325786, 0.0417636, 0.0591161, 0.0924489, 0.156425, 0.248904, 0.402595, 0.660171, 1.08936, 1.805", \
            "0.0276446, 0.032571, 0.0417641, 0.0591289, 0.0924511, 0.15644, 0.248956, 0.402594, 0.660068, 1.08944, 1.80487", \
            "0.0276409, 0.0325766, 0.0417692, 0.0591275, 0.0924503, 0.156432, 0.248956, 0.40259, 0.660055, 1.08936, 1.80482", \
            "0.0276164, 0.0326036, 0.0417704, 0.0591253, 0.0924513, 0.156465, 0.248957, 0.402594, 0.66009, 1.08933, 1.80486", \
            "0.0276103, 0.0325867, 0.0417795, 0.0591258, 0.0924299, 0.156463, 0.248956, 0.402599, 0.660072, 1.08942, 1.80489", \
            "0.0276724, 0.0326171, 0.0417923, 0.0591394, 0.092464, 0.156483, 0.24896, 0.402594, 0.660026, 1.08952, 1.80482", \
            "0.0276911, 0.0326634, 0.0418328, 0.0591744, 0.0924481, 0.156442, 0.248961, 0.402608, 0.659995, 1.08945, 1.80507", \
            "0.0278548, 0.0327914, 0.0419547, 0.0592731, 0.0925412, 0.156492, 0.24893, 0.402597, 0.660165, 1.08936, 1.80498" \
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
            "0.292692, 0.298965, 0.309366, 0.327026, 0.358385, 0.415804, 0.496947, 0.630661, 0.854494, 1.22709, 1.84796", \
            "0.299679, 0.305945, 0.316352, 0.334019, 0.365376, 0.422807, 0.50395, 0.637718, 0.861469, 1.23398, 1.85505", \
            "0.311737, 0.318003, 0.328413, 0.346062, 0.377436, 0.434863, 0.515935, 0.649721, 0.873521, 1.24628, 1.86719", \
            "0.332712, 0.338981, 0.349393, 0.36705, 0.398414, 0.455847, 0.536984, 0.670703, 0.894403, 1.26716, 1.88821", \
            "0.371993, 0.378266, 0.388655, 0.406332, 0.437693, 0.495126, 0.576212, 0.709975, 0.933801, 1.3066, 1.9275", \
            "0.441443, 0.447712, 0.45814, 0.4758, 0.507169, 0.564582, 0.645691, 0.779458, 1.00326, 1.37578, 1.99696", \
            "0.553811, 0.560095, 0.570504, 0.588179, 0.619532, 0.676945, 0.758084, 0.891846, 1.11558, 1.48814, 2.10943", \
            "0.726952, 0.733242, 0.743666, 0.761327, 0.792681, 0.850084, 0.931233, 1.06492, 1.28865, 1.66172, 2.2826", \
            "0.981145, 0.987503, 0.997958, 1.01563, 1.04696, 1.10437, 1.18557, 1.31941, 1.54314, 1.91618, 2.53703" \
          );
        }
        rise_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300608, 0.0356006, 0.046199, 0.0669808, 0.107844, 0.18661, 0.299798, 0.487541, 0.801596, 1.32622, 2.19839", \
            "0.0300955, 0.0356048, 0.0461746, 0.0669889, 0.107861, 0.18657, 0.299743, 0.487238, 0.801444, 1.32617, 2.19849", \
            "0.0301081, 0.0355936, 0.0461867, 0.0669887, 0.107865, 0.18667, 0.299913, 0.487512, 0.801582, 1.32595, 2.19793", \
            "0.0301041, 0.0356068, 0.0461863, 0.0669793, 0.10786, 0.186637, 0.299825, 0.487513, 0.802009, 1.32619, 2.19845", \
            "0.0301106, 0.0356044, 0.0461951, 0.0669935, 0.107888, 0.18667, 0.299919, 0.487533, 0.801611, 1.32527, 2.19834", \
            "0.0301297, 0.0356287, 0.0462073, 0.0670266, 0.107911, 0.186669, 0.299904, 0.487494, 0.80155, 1.32607, 2.1985", \
            "0.0301487, 0.035676, 0.0462361, 0.0670101, 0.107912, 0.186681, 0.299889, 0.487474, 0.802024, 1.32611, 2.19838", \
            "0.0303283, 0.0358124, 0.0463545, 0.0671284, 0.107972, 0.186663, 0.299895, 0.48732, 0.801932, 1.32547, 2.19806", \
            "0.0309298, 0.0363386, 0.0467713, 0.0673724, 0.108059, 0.18671, 0.29981, 0.487438, 0.802066, 1.32606, 2.19849" \
          );
        }
        cell_fall (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.309227, 0.315304, 0.325181, 0.341373, 0.368967, 0.418299, 0.487539, 0.601621, 0.792258, 1.10993, 1.63927", \
            "0.316118, 0.322195, 0.332073, 0.348264, 0.375873, 0.425188, 0.494472, 0.608515, 0.799154, 1.11683, 1.64616", \
            "0.328276, 0.334346, 0.344236, 0.360423, 0.388028, 0.437352, 0.506594, 0.62064, 0.811387, 1.12899, 1.65831", \
            "0.349741, 0.355822, 0.365699, 0.381898, 0.409495, 0.45882, 0.528069, 0.642143, 0.83287, 1.15047, 1.67981", \
            "0.390374, 0.396458, 0.406327, 0.42253, 0.450137, 0.499462, 0.568747, 0.682764, 0.873528, 1.19113, 1.72048", \
            "0.461356, 0.467444, 0.477323, 0.493515, 0.521119, 0.570443, 0.639727, 0.753819, 0.944581, 1.26222, 1.79161", \
            "0.571457, 0.577546, 0.587431, 0.603633, 0.631242, 0.680586, 0.749855, 0.863984, 1.05478, 1.37248, 1.90192", \
            "0.733574, 0.739661, 0.749572, 0.765772, 0.793402, 0.842763, 0.912048, 1.0262, 1.21694, 1.53488, 2.06424", \
            "0.95771, 0.963825, 0.973727, 0.989946, 1.01759, 1.06696, 1.13629, 1.2504, 1.4413, 1.75916, 2.28877" \
          );
        }
        fall_transition (TIMING_DELAY_9x11_refined) {
          index_1 ("0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285325, 0.0333631, 0.0423675, 0.0594451, 0.0925533, 0.156499, 0.248948, 0.402575, 0.660126, 1.08949, 1.80486", \
            "0.0285224, 0.0333771, 0.0423566, 0.0594484, 0.0925838, 0.156503, 0.248964, 0.402578, 0.660129, 1.08949, 1.8048", \
            "0.0285438, 0.0333672, 0.042356, 0.0594467, 0.0925418, 0.156502, 0.248947, 0.402593, 0.660125, 1.08949, 1.8048", \
            "0.0285555, 0.0333834, 0.0423607, 0.0594268, 0.0925884, 0.156498, 0.248949, 0.402578, 0.660125, 1.08949, 1.80482", \
            "0.0285627, 0.0333872, 0.042377, 0.0594515, 0.0925883, 0.156503, 0.248964, 0.402593, 0.66013, 1.08948, 1.8048", \
            "0.0285459, 0.0334002, 0.0423709, 0.0594641, 0.0925604, 0.156504, 0.248949, 0.402577, 0.660127, 1.08949, 1.8048", \
            "0.0285747, 0.0334187, 0.0423781, 0.0594645, 0.092589, 0.156502, 0.248956, 0.402577, 0.660129, 1.08949, 1.8048", \
            "0.028572, 0.0334248, 0.0424049, 0.0594707, 0.092595, 0.156505, 0.248941, 0.402575, 0.660148, 1.08947, 1.805", \
            "0.0286389, 0.0334813, 0.0424358, 0.0594906, 0.0925677, 0.156514, 0.24894, 0.402592, 0.660157, 1.08943, 1.80481" \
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
          values ("0.160537, 0.168163, 0.284167, 0.8606, 2.105, 4.179");
        }
      }
    }
  }

}
