/* ----------------------------------------------------------------------
   verilog_tt.lib    test case for the Verilog writer's Liberty reader
   ----------------------------------------------------------------------
   A test case for tests/verilog.test, not generated. The delays are made up and
   were never characterised. A's and B's tables differ in every entry.
   c2wf_1 lists A's timing group before B's and takes its index from
   the template. c2cv_1 lists B's first and gives the index in each table.
   two_arcs and two_arcs_reversed hold two groups for A, with the
   greater cell_rise in one and the greater cell_fall in the other.
   only_a has no group for B and no cell_fall for A. c2asp_1 has no
   cell_fall for B, which causes only the rising edge of Z, and lists
   B's group first. */

library (verilog_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (c2wf_1) {
    area : 12.701;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0485, 0.1136, 0.1589, 0.2339, 0.3594, 0.5686, 0.9173", \
            "0.0719, 0.1375, 0.1832, 0.2588, 0.3853, 0.5962, 0.9477", \
            "0.0952, 0.1613, 0.2073, 0.2835, 0.4110, 0.6236, 0.9779", \
            "0.1418, 0.2090, 0.2558, 0.3331, 0.4627, 0.6786, 1.0385", \
            "0.2353, 0.3046, 0.3528, 0.4326, 0.5662, 0.7888, 1.1599", \
            "0.4222, 0.4956, 0.5468, 0.6314, 0.7730, 1.0091, 1.4026", \
            "0.7959, 0.8777, 0.9347, 1.0289, 1.1867, 1.4496, 1.8879" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0381, 0.1525, 0.2321, 0.3639, 0.5844, 0.9520, 1.5647", \
            "0.0927, 0.2076, 0.2877, 0.4200, 0.6415, 1.0108, 1.6263", \
            "0.1470, 0.2624, 0.3427, 0.4757, 0.6982, 1.0692, 1.6875", \
            "0.2558, 0.3722, 0.4533, 0.5875, 0.8121, 1.1864, 1.8102", \
            "0.4739, 0.5924, 0.6750, 0.8115, 1.0401, 1.4212, 2.0562", \
            "0.9096, 1.0323, 1.1178, 1.2591, 1.4958, 1.8903, 2.5478", \
            "1.7810, 1.9121, 2.0034, 2.1544, 2.4072, 2.8286, 3.5308" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0421, 0.0959, 0.1335, 0.1955, 0.2995, 0.4727, 0.7613", \
            "0.0616, 0.1160, 0.1539, 0.2165, 0.3215, 0.4964, 0.7878", \
            "0.0810, 0.1359, 0.1741, 0.2374, 0.3433, 0.5199, 0.8142", \
            "0.1198, 0.1758, 0.2148, 0.2793, 0.3872, 0.5671, 0.8670", \
            "0.1978, 0.2559, 0.2963, 0.3632, 0.4752, 0.6618, 0.9729", \
            "0.3535, 0.4158, 0.4591, 0.5308, 0.6509, 0.8510, 1.1844", \
            "0.6650, 0.7356, 0.7848, 0.8661, 1.0023, 1.2292, 1.6075" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0540, 0.1213, 0.1682, 0.2457, 0.3756, 0.5920, 0.9526", \
            "0.0789, 0.1468, 0.1940, 0.2722, 0.4030, 0.6211, 0.9846", \
            "0.1037, 0.1721, 0.2197, 0.2985, 0.4303, 0.6501, 1.0163", \
            "0.1535, 0.2229, 0.2713, 0.3512, 0.4851, 0.7082, 1.0801", \
            "0.2532, 0.3248, 0.3746, 0.4569, 0.5948, 0.8247, 1.2077", \
            "0.4525, 0.5282, 0.5809, 0.6681, 0.8141, 1.0574, 1.4628", \
            "0.8511, 0.9352, 0.9937, 1.0905, 1.2526, 1.5228, 1.9730" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0455, 0.1017, 0.1407, 0.2054, 0.3136, 0.4940, 0.7947", \
            "0.0666, 0.1233, 0.1627, 0.2280, 0.3372, 0.5193, 0.8228", \
            "0.0875, 0.1447, 0.1845, 0.2504, 0.3606, 0.5444, 0.8506", \
            "0.1295, 0.1878, 0.2283, 0.2953, 0.4076, 0.5947, 0.9066", \
            "0.2137, 0.2740, 0.3160, 0.3855, 0.5018, 0.6956, 1.0187", \
            "0.3819, 0.4464, 0.4913, 0.5656, 0.6899, 0.8972, 1.2427", \
            "0.7183, 0.7911, 0.8418, 0.9257, 1.0662, 1.3004, 1.6907" \
          );
        }
      }
    }
  }
  cell (c2cv_1) {
    area : 12.701;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0615, 0.1333, 0.1833, 0.2660, 0.4045, 0.6353, 1.0200", \
            "0.0881, 0.1604, 0.2108, 0.2941, 0.4336, 0.6661, 1.0535", \
            "0.1144, 0.1873, 0.2380, 0.3219, 0.4624, 0.6966, 1.0868", \
            "0.1673, 0.2412, 0.2926, 0.3778, 0.5203, 0.7578, 1.1536", \
            "0.2733, 0.3493, 0.4022, 0.4897, 0.6362, 0.8805, 1.2875", \
            "0.4850, 0.5652, 0.6210, 0.7133, 0.8679, 1.1256, 1.5551", \
            "0.9085, 0.9970, 1.0587, 1.1606, 1.3314, 1.6159, 2.0902" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0551, 0.1157, 0.1579, 0.2277, 0.3446, 0.5394, 0.8641", \
            "0.0777, 0.1389, 0.1814, 0.2519, 0.3697, 0.5662, 0.8937", \
            "0.1002, 0.1619, 0.2048, 0.2758, 0.3947, 0.5929, 0.9231", \
            "0.1453, 0.2080, 0.2517, 0.3239, 0.4448, 0.6463, 0.9822", \
            "0.2357, 0.3005, 0.3456, 0.4202, 0.5452, 0.7534, 1.1005", \
            "0.4163, 0.4853, 0.5333, 0.6128, 0.7458, 0.9675, 1.3369", \
            "0.7776, 0.8549, 0.9088, 0.9978, 1.1470, 1.3955, 1.8098" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0592, 0.1288, 0.1773, 0.2574, 0.3915, 0.6151, 0.9878", \
            "0.0850, 0.1551, 0.2039, 0.2846, 0.4198, 0.6451, 1.0206", \
            "0.1106, 0.1812, 0.2304, 0.3117, 0.4479, 0.6748, 1.0531", \
            "0.1619, 0.2336, 0.2835, 0.3660, 0.5042, 0.7345, 1.1183", \
            "0.2648, 0.3385, 0.3899, 0.4748, 0.6170, 0.8541, 1.2491", \
            "0.4703, 0.5482, 0.6025, 0.6922, 0.8425, 1.0930, 1.5105", \
            "0.8813, 0.9676, 1.0277, 1.1271, 1.2935, 1.5708, 2.0331" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0518, 0.1102, 0.1508, 0.2180, 0.3306, 0.5182, 0.8309", \
            "0.0737, 0.1326, 0.1736, 0.2414, 0.3550, 0.5443, 0.8597", \
            "0.0954, 0.1548, 0.1962, 0.2646, 0.3792, 0.5701, 0.8884", \
            "0.1389, 0.1994, 0.2415, 0.3111, 0.4277, 0.6220, 0.9459", \
            "0.2262, 0.2888, 0.3323, 0.4044, 0.5250, 0.7260, 1.0611", \
            "0.4006, 0.4673, 0.5138, 0.5907, 0.7194, 0.9338, 1.2913", \
            "0.7494, 0.8245, 0.8768, 0.9633, 1.1081, 1.3495, 1.7517" \
          );
        }
      }
    }
  }
  cell (two_arcs) {
    area : 12.701;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0685, 0.1336, 0.1789, 0.2539, 0.3794, 0.5886, 0.9373", \
            "0.0919, 0.1575, 0.2032, 0.2788, 0.4053, 0.6162, 0.9677", \
            "0.1152, 0.1813, 0.2273, 0.3035, 0.4310, 0.6436, 0.9979", \
            "0.1618, 0.2290, 0.2758, 0.3531, 0.4827, 0.6986, 1.0585", \
            "0.2553, 0.3246, 0.3728, 0.4526, 0.5862, 0.8088, 1.1799", \
            "0.4422, 0.5156, 0.5668, 0.6514, 0.7930, 1.0291, 1.4226", \
            "0.8159, 0.8977, 0.9547, 1.0489, 1.2067, 1.4696, 1.9079" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0371, 0.0909, 0.1285, 0.1905, 0.2945, 0.4677, 0.7563", \
            "0.0566, 0.1110, 0.1489, 0.2115, 0.3165, 0.4914, 0.7828", \
            "0.0760, 0.1309, 0.1691, 0.2324, 0.3383, 0.5149, 0.8092", \
            "0.1148, 0.1708, 0.2098, 0.2743, 0.3822, 0.5621, 0.8620", \
            "0.1928, 0.2509, 0.2913, 0.3582, 0.4702, 0.6568, 0.9679", \
            "0.3485, 0.4108, 0.4541, 0.5258, 0.6459, 0.8460, 1.1794", \
            "0.6600, 0.7306, 0.7798, 0.8611, 0.9973, 1.2242, 1.6025" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0635, 0.1286, 0.1739, 0.2489, 0.3744, 0.5836, 0.9323", \
            "0.0869, 0.1525, 0.1982, 0.2738, 0.4003, 0.6112, 0.9627", \
            "0.1102, 0.1763, 0.2223, 0.2985, 0.4260, 0.6386, 0.9929", \
            "0.1568, 0.2240, 0.2708, 0.3481, 0.4777, 0.6936, 1.0535", \
            "0.2503, 0.3196, 0.3678, 0.4476, 0.5812, 0.8038, 1.1749", \
            "0.4372, 0.5106, 0.5618, 0.6464, 0.7880, 1.0241, 1.4176", \
            "0.8109, 0.8927, 0.9497, 1.0439, 1.2017, 1.4646, 1.9029" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0491, 0.1029, 0.1405, 0.2025, 0.3065, 0.4797, 0.7683", \
            "0.0686, 0.1230, 0.1609, 0.2235, 0.3285, 0.5034, 0.7948", \
            "0.0880, 0.1429, 0.1811, 0.2444, 0.3503, 0.5269, 0.8212", \
            "0.1268, 0.1828, 0.2218, 0.2863, 0.3942, 0.5741, 0.8740", \
            "0.2048, 0.2629, 0.3033, 0.3702, 0.4822, 0.6688, 0.9799", \
            "0.3605, 0.4228, 0.4661, 0.5378, 0.6579, 0.8580, 1.1914", \
            "0.6720, 0.7426, 0.7918, 0.8731, 1.0093, 1.2362, 1.6145" \
          );
        }
      }
    }
  }
  cell (two_arcs_reversed) {
    area : 12.701;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0635, 0.1286, 0.1739, 0.2489, 0.3744, 0.5836, 0.9323", \
            "0.0869, 0.1525, 0.1982, 0.2738, 0.4003, 0.6112, 0.9627", \
            "0.1102, 0.1763, 0.2223, 0.2985, 0.4260, 0.6386, 0.9929", \
            "0.1568, 0.2240, 0.2708, 0.3481, 0.4777, 0.6936, 1.0535", \
            "0.2503, 0.3196, 0.3678, 0.4476, 0.5812, 0.8038, 1.1749", \
            "0.4372, 0.5106, 0.5618, 0.6464, 0.7880, 1.0241, 1.4176", \
            "0.8109, 0.8927, 0.9497, 1.0439, 1.2017, 1.4646, 1.9029" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0491, 0.1029, 0.1405, 0.2025, 0.3065, 0.4797, 0.7683", \
            "0.0686, 0.1230, 0.1609, 0.2235, 0.3285, 0.5034, 0.7948", \
            "0.0880, 0.1429, 0.1811, 0.2444, 0.3503, 0.5269, 0.8212", \
            "0.1268, 0.1828, 0.2218, 0.2863, 0.3942, 0.5741, 0.8740", \
            "0.2048, 0.2629, 0.3033, 0.3702, 0.4822, 0.6688, 0.9799", \
            "0.3605, 0.4228, 0.4661, 0.5378, 0.6579, 0.8580, 1.1914", \
            "0.6720, 0.7426, 0.7918, 0.8731, 1.0093, 1.2362, 1.6145" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0685, 0.1336, 0.1789, 0.2539, 0.3794, 0.5886, 0.9373", \
            "0.0919, 0.1575, 0.2032, 0.2788, 0.4053, 0.6162, 0.9677", \
            "0.1152, 0.1813, 0.2273, 0.3035, 0.4310, 0.6436, 0.9979", \
            "0.1618, 0.2290, 0.2758, 0.3531, 0.4827, 0.6986, 1.0585", \
            "0.2553, 0.3246, 0.3728, 0.4526, 0.5862, 0.8088, 1.1799", \
            "0.4422, 0.5156, 0.5668, 0.6514, 0.7930, 1.0291, 1.4226", \
            "0.8159, 0.8977, 0.9547, 1.0489, 1.2067, 1.4696, 1.9079" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0371, 0.0909, 0.1285, 0.1905, 0.2945, 0.4677, 0.7563", \
            "0.0566, 0.1110, 0.1489, 0.2115, 0.3165, 0.4914, 0.7828", \
            "0.0760, 0.1309, 0.1691, 0.2324, 0.3383, 0.5149, 0.8092", \
            "0.1148, 0.1708, 0.2098, 0.2743, 0.3822, 0.5621, 0.8620", \
            "0.1928, 0.2509, 0.2913, 0.3582, 0.4702, 0.6568, 0.9679", \
            "0.3485, 0.4108, 0.4541, 0.5258, 0.6459, 0.8460, 1.1794", \
            "0.6600, 0.7306, 0.7798, 0.8611, 0.9973, 1.2242, 1.6025" \
          );
        }
      }
    }
  }
  cell (only_a) {
    area : 12.701;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0485, 0.1136, 0.1589, 0.2339, 0.3594, 0.5686, 0.9173", \
            "0.0719, 0.1375, 0.1832, 0.2588, 0.3853, 0.5962, 0.9477", \
            "0.0952, 0.1613, 0.2073, 0.2835, 0.4110, 0.6236, 0.9779", \
            "0.1418, 0.2090, 0.2558, 0.3331, 0.4627, 0.6786, 1.0385", \
            "0.2353, 0.3046, 0.3528, 0.4326, 0.5662, 0.7888, 1.1599", \
            "0.4222, 0.4956, 0.5468, 0.6314, 0.7730, 1.0091, 1.4026", \
            "0.7959, 0.8777, 0.9347, 1.0289, 1.1867, 1.4496, 1.8879" \
          );
        }
      }
    }
  }
  cell (c2asp_1) {
    area : 11.794;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0648, 0.1456, 0.2018, 0.2948, 0.4507, 0.7104, 1.1431", \
            "0.0947, 0.1762, 0.2328, 0.3266, 0.4836, 0.7453, 1.1815", \
            "0.1244, 0.2065, 0.2636, 0.3582, 0.5164, 0.7801, 1.2196", \
            "0.1842, 0.2675, 0.3256, 0.4214, 0.5821, 0.8498, 1.2961", \
            "0.3038, 0.3898, 0.4495, 0.5483, 0.7138, 0.9896, 1.4492", \
            "0.5430, 0.6338, 0.6971, 0.8017, 0.9769, 1.2689, 1.7554", \
            "1.0213, 1.1222, 1.1924, 1.3086, 1.5031, 1.8274, 2.3676" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0457, 0.1830, 0.2785, 0.4367, 0.7013, 1.1424, 1.8776", \
            "0.1112, 0.2491, 0.3452, 0.5040, 0.7698, 1.2130, 1.9516", \
            "0.1764, 0.3149, 0.4112, 0.5708, 0.8378, 1.2830, 2.0250", \
            "0.3070, 0.4466, 0.5440, 0.7050, 0.9745, 1.4237, 2.1722", \
            "0.5687, 0.7109, 0.8100, 0.9738, 1.2481, 1.7054, 2.4674", \
            "1.0915, 1.2388, 1.3414, 1.5109, 1.7950, 2.2684, 3.0574", \
            "2.1372, 2.2945, 2.4041, 2.5853, 2.8886, 3.3943, 4.2370" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0534, 0.1250, 0.1748, 0.2573, 0.3953, 0.6255, 1.0090", \
            "0.0791, 0.1513, 0.2015, 0.2847, 0.4238, 0.6558, 1.0425", \
            "0.1047, 0.1774, 0.2280, 0.3119, 0.4521, 0.6860, 1.0757", \
            "0.1560, 0.2299, 0.2814, 0.3664, 0.5090, 0.7465, 1.1423", \
            "0.2588, 0.3351, 0.3881, 0.4759, 0.6228, 0.8677, 1.2759", \
            "0.4644, 0.5452, 0.6015, 0.6945, 0.8503, 1.1100, 1.5429", \
            "0.8755, 0.9655, 1.0282, 1.1318, 1.3054, 1.5946, 2.0767" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0379, 0.0863, 0.1202, 0.1760, 0.2696, 0.4254, 0.6852", \
            "0.0554, 0.1044, 0.1385, 0.1948, 0.2893, 0.4468, 0.7090", \
            "0.0729, 0.1223, 0.1567, 0.2137, 0.3090, 0.4679, 0.7328", \
            "0.1078, 0.1582, 0.1933, 0.2514, 0.3485, 0.5104, 0.7803", \
            "0.1780, 0.2303, 0.2667, 0.3269, 0.4277, 0.5956, 0.8756", \
            "0.3181, 0.3742, 0.4132, 0.4777, 0.5858, 0.7659, 1.0660", \
            "0.5985, 0.6620, 0.7063, 0.7795, 0.9021, 1.1063, 1.4467" \
          );
        }
      }
    }
  }
}
