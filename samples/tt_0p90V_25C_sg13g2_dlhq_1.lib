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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33232, 0.455253, 0.536348, 0.670125, 0.893897, 1.26673, 1.88803", \
            "0.372206, 0.495121, 0.576249, 0.710012, 0.933778, 1.30659, 1.92796", \
            "0.4124, 0.535334, 0.616428, 0.750206, 0.973976, 1.34681, 1.96811", \
            "0.482391, 0.605286, 0.686427, 0.820191, 1.04397, 1.41677, 2.03813", \
            "0.591874, 0.714784, 0.795916, 0.92968, 1.15345, 1.52626, 2.14763", \
            "0.756483, 0.879381, 0.960523, 1.0943, 1.31805, 1.6909, 2.31225", \
            "0.997471, 1.12037, 1.20153, 1.3353, 1.55909, 1.93191, 2.55328" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297347, 0.186559, 0.299724, 0.487151, 0.801555, 1.32521, 2.19816", \
            "0.0296735, 0.186665, 0.29974, 0.487289, 0.8014, 1.32531, 2.19847", \
            "0.0297356, 0.186552, 0.29972, 0.487162, 0.801552, 1.32523, 2.19813", \
            "0.0296487, 0.186641, 0.29975, 0.487264, 0.801509, 1.32515, 2.19848", \
            "0.0296836, 0.186665, 0.299745, 0.487285, 0.801436, 1.32527, 2.19849", \
            "0.0296988, 0.186658, 0.299713, 0.487297, 0.801351, 1.32539, 2.1983", \
            "0.0298199, 0.186664, 0.299758, 0.487268, 0.801506, 1.3254, 2.19805" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.29406, 0.402822, 0.472079, 0.586159, 0.776902, 1.09464, 1.62331", \
            "0.332144, 0.440907, 0.510163, 0.624243, 0.814986, 1.13273, 1.66152", \
            "0.370396, 0.479144, 0.548411, 0.662491, 0.853234, 1.17098, 1.69987", \
            "0.435796, 0.544555, 0.613809, 0.727889, 0.918634, 1.23638, 1.76543", \
            "0.534245, 0.643012, 0.712274, 0.826355, 1.0171, 1.33485, 1.86411", \
            "0.675405, 0.784188, 0.853453, 0.96754, 1.15829, 1.47603, 2.00546", \
            "0.867239, 0.976088, 1.04537, 1.15947, 1.35022, 1.66798, 2.19746" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027679, 0.156468, 0.248905, 0.40251, 0.659981, 1.08924, 1.80457", \
            "0.0276806, 0.156469, 0.248903, 0.402503, 0.660004, 1.08924, 1.80461", \
            "0.0276281, 0.156461, 0.248907, 0.402513, 0.659977, 1.08924, 1.80458", \
            "0.0276719, 0.156461, 0.248886, 0.402496, 0.65999, 1.08924, 1.8046", \
            "0.0276658, 0.156483, 0.248903, 0.4025, 0.66, 1.08924, 1.80461", \
            "0.0277494, 0.156481, 0.248909, 0.402497, 0.659993, 1.08924, 1.8046", \
            "0.0279174, 0.156509, 0.24892, 0.402509, 0.660005, 1.08924, 1.8046" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.291932, 0.41518, 0.496286, 0.630052, 0.85382, 1.22664, 1.84792", \
            "0.331965, 0.455211, 0.53632, 0.670083, 0.893853, 1.26667, 1.88796", \
            "0.371247, 0.494483, 0.57561, 0.709368, 0.933136, 1.30594, 1.92727", \
            "0.440741, 0.563986, 0.645106, 0.778866, 1.00261, 1.37545, 1.99678", \
            "0.553147, 0.67639, 0.757507, 0.891275, 1.11503, 1.48788, 2.1092", \
            "0.72636, 0.84958, 0.930711, 1.06449, 1.28828, 1.66111, 2.28248", \
            "0.980603, 1.10389, 1.18506, 1.31888, 1.54269, 1.91556, 2.53688" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301454, 0.186602, 0.299739, 0.48718, 0.80156, 1.32508, 2.19831", \
            "0.0301385, 0.186609, 0.299742, 0.487192, 0.801558, 1.32505, 2.19834", \
            "0.0301174, 0.186641, 0.299751, 0.487245, 0.801529, 1.32508, 2.19846", \
            "0.0301226, 0.18667, 0.299671, 0.487272, 0.801445, 1.3254, 2.19805", \
            "0.0301863, 0.186657, 0.299681, 0.487234, 0.801508, 1.32536, 2.19779", \
            "0.0303115, 0.186678, 0.299734, 0.487295, 0.801344, 1.32535, 2.19842", \
            "0.0308937, 0.186746, 0.299748, 0.487303, 0.801311, 1.32505, 2.19833" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.308563, 0.417769, 0.487025, 0.601103, 0.791845, 1.10959, 1.63908", \
            "0.349097, 0.458305, 0.52756, 0.641638, 0.832381, 1.15013, 1.67961", \
            "0.389781, 0.498988, 0.568243, 0.682321, 0.873064, 1.19081, 1.7203", \
            "0.460915, 0.570123, 0.639378, 0.753455, 0.944198, 1.26194, 1.79143", \
            "0.571237, 0.680445, 0.749699, 0.863775, 1.05452, 1.37226, 1.90175", \
            "0.733665, 0.842867, 0.91213, 1.02621, 1.21695, 1.53469, 2.06418", \
            "0.958103, 1.06732, 1.13658, 1.25066, 1.4414, 1.75915, 2.28863" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0286463, 0.156516, 0.248908, 0.402499, 0.66, 1.08924, 1.80461", \
            "0.0286497, 0.156516, 0.248907, 0.402499, 0.659999, 1.08924, 1.80461", \
            "0.0286504, 0.156516, 0.248908, 0.402499, 0.659999, 1.08924, 1.80461", \
            "0.0286513, 0.156516, 0.248908, 0.402499, 0.659999, 1.08924, 1.80461", \
            "0.028651, 0.156502, 0.2489, 0.402506, 0.660005, 1.08922, 1.80462", \
            "0.028648, 0.156503, 0.248914, 0.402497, 0.659991, 1.08924, 1.8046", \
            "0.0286475, 0.156479, 0.248919, 0.40251, 0.660003, 1.08923, 1.80462" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00269947;
      rise_capacitance : 0.00269924;
      fall_capacitance : 0.0026997;
      rise_capacitance_range (0.002698, 0.00270034);
      fall_capacitance_range (0.00269922, 0.00270018);
      max_transition : 2.5074;
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00310944;
      rise_capacitance : 0.00310909;
      fall_capacitance : 0.00310979;
      rise_capacitance_range (0.00310817, 0.00310964);
      fall_capacitance_range (0.00310941, 0.00311031);
      max_transition : 2.5074;
    }
  }

}
