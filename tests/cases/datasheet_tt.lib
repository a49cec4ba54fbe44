/* datasheet_tt.lib: c2wf_1 of lib/skelc_tt.lib at commit 93a5ae6, copied for
   the datasheet tests, which compare the generator's readings with
   values written into the test from its tables */
library (skelc_tt) {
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
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (skelc_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : skelc_tt;
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (c2wf_1) {
    area : 12.7008;
    cell_leakage_power : 119.519;
    leakage_power () {
      value : 126.704;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 123.756;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 122.385;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 145.15;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 102.074;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 97.0458;
      when : "A&B&Z";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (Z) {
      direction : "output";
      state_function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0863243, 0.158794, 0.205678, 0.28162, 0.409572, 0.622224, 0.976327", \
            "0.117768, 0.190166, 0.237136, 0.31419, 0.442191, 0.654861, 1.00897", \
            "0.146931, 0.219451, 0.266498, 0.343547, 0.471637, 0.684385, 1.03853", \
            "0.196827, 0.271468, 0.318672, 0.395917, 0.524144, 0.737002, 1.09124", \
            "0.279498, 0.359305, 0.407616, 0.485975, 0.615135, 0.828669, 1.18342", \
            "0.418202, 0.50863, 0.559213, 0.640021, 0.77237, 0.98946, 1.3471", \
            "0.657391, 0.766324, 0.821913, 0.907777, 1.04599, 1.27027, 1.63692" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033195, 0.121044, 0.184044, 0.288905, 0.464509, 0.757415, 1.2457", \
            "0.0333484, 0.121023, 0.184038, 0.288839, 0.464481, 0.757356, 1.24562", \
            "0.0347358, 0.12112, 0.18405, 0.28889, 0.464457, 0.75734, 1.24562", \
            "0.0393155, 0.122569, 0.184713, 0.28902, 0.464476, 0.75734, 1.2456", \
            "0.0470749, 0.126546, 0.187676, 0.291141, 0.465617, 0.757559, 1.24561", \
            "0.0583309, 0.133543, 0.192864, 0.295355, 0.46954, 0.760957, 1.2472", \
            "0.0716399, 0.144863, 0.201519, 0.30187, 0.475242, 0.767297, 1.25428" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142096, 0.229375, 0.27813, 0.35363, 0.479629, 0.687164, 1.03124", \
            "0.173523, 0.260845, 0.309737, 0.386878, 0.512932, 0.720477, 1.06453", \
            "0.207923, 0.295357, 0.344462, 0.421771, 0.547931, 0.755539, 1.09962", \
            "0.27994, 0.369082, 0.41872, 0.496454, 0.623002, 0.830873, 1.17513", \
            "0.413467, 0.511633, 0.563668, 0.643462, 0.771791, 0.981025, 1.32623", \
            "0.656006, 0.769316, 0.827175, 0.913753, 1.04935, 1.26507, 1.61556", \
            "1.10598, 1.24098, 1.30779, 1.40524, 1.55442, 1.78698, 2.15608" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0441349, 0.112948, 0.160643, 0.240605, 0.374835, 0.599534, 0.974546", \
            "0.0442152, 0.112918, 0.160646, 0.240549, 0.374806, 0.599466, 0.974466", \
            "0.0442303, 0.112936, 0.160654, 0.240555, 0.374796, 0.599463, 0.974457", \
            "0.0455851, 0.11313, 0.160721, 0.240543, 0.374799, 0.599428, 0.97445", \
            "0.0501652, 0.116131, 0.162499, 0.241175, 0.374857, 0.599421, 0.974437", \
            "0.055275, 0.121822, 0.167936, 0.246021, 0.378036, 0.600425, 0.974441", \
            "0.060652, 0.128205, 0.174218, 0.252107, 0.384474, 0.60713, 0.979078" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0078119, 0.00976515, 0.0106671, 0.0120242, 0.0142463, 0.0178853, 0.0239077", \
            "0.00796594, 0.00988936, 0.0108221, 0.0122841, 0.0145264, 0.0181795, 0.0242109", \
            "0.00833429, 0.0102421, 0.0112035, 0.0126011, 0.0148702, 0.0185441, 0.0245894", \
            "0.00923875, 0.0111432, 0.0121411, 0.0136304, 0.0159503, 0.019667, 0.0257435", \
            "0.0111381, 0.0130693, 0.0141, 0.015647, 0.0180495, 0.0218522, 0.0280014", \
            "0.0148646, 0.0169106, 0.0179926, 0.0196085, 0.0221128, 0.0260595, 0.0323747", \
            "0.0218025, 0.024105, 0.0253, 0.0270441, 0.029707, 0.0338528, 0.040439" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160683, 0.0192882, 0.0207764, 0.0228546, 0.0263261, 0.0319141, 0.041075", \
            "0.0165132, 0.0197086, 0.0212144, 0.0234289, 0.0269091, 0.0325005, 0.0416607", \
            "0.0174557, 0.0206091, 0.0221397, 0.0243808, 0.0278814, 0.0334872, 0.0426562", \
            "0.0198058, 0.0229959, 0.0245699, 0.0268625, 0.0304145, 0.0360611, 0.0452585", \
            "0.0243885, 0.0278738, 0.0295803, 0.0320268, 0.035733, 0.0415124, 0.0508101", \
            "0.0328074, 0.0368198, 0.0387602, 0.0415073, 0.0455908, 0.0517894, 0.0614716", \
            "0.0483408, 0.0531768, 0.0554838, 0.0586932, 0.0633727, 0.0703241, 0.0809436" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0876717, 0.160412, 0.207242, 0.283197, 0.411087, 0.6237, 0.977775", \
            "0.12115, 0.193571, 0.240627, 0.317684, 0.44566, 0.658293, 1.01235", \
            "0.154489, 0.226813, 0.273919, 0.350915, 0.479045, 0.691784, 1.0459", \
            "0.210913, 0.285525, 0.33269, 0.409924, 0.538195, 0.75108, 1.10531", \
            "0.303598, 0.383994, 0.432407, 0.510998, 0.640288, 0.853851, 1.2086", \
            "0.4583, 0.552046, 0.60318, 0.684543, 0.817494, 1.03522, 1.39304", \
            "0.726714, 0.843475, 0.901181, 0.989259, 1.12962, 1.35574, 1.7239" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0332826, 0.121067, 0.184111, 0.288983, 0.464552, 0.757465, 1.24574", \
            "0.0332713, 0.121037, 0.184025, 0.288888, 0.464455, 0.757361, 1.24564", \
            "0.0348822, 0.121107, 0.184051, 0.288862, 0.464458, 0.757349, 1.24562", \
            "0.0406847, 0.122855, 0.184906, 0.28899, 0.464457, 0.757344, 1.24561", \
            "0.0502436, 0.126885, 0.188028, 0.291529, 0.465864, 0.757561, 1.2456", \
            "0.0630027, 0.134271, 0.192936, 0.295373, 0.469855, 0.761246, 1.24734", \
            "0.0770645, 0.146699, 0.201977, 0.301482, 0.474675, 0.767008, 1.25421" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14384, 0.231224, 0.279865, 0.355585, 0.481579, 0.689155, 1.0333", \
            "0.178689, 0.266024, 0.314947, 0.391779, 0.517796, 0.725303, 1.06933", \
            "0.220793, 0.308039, 0.35722, 0.434449, 0.560642, 0.768252, 1.11232", \
            "0.310183, 0.398126, 0.447647, 0.525313, 0.651851, 0.859709, 1.20394", \
            "0.48002, 0.575987, 0.627125, 0.706228, 0.834005, 1.04281, 1.3877", \
            "0.790501, 0.903448, 0.960738, 1.04638, 1.18008, 1.39377, 1.7424", \
            "1.37156, 1.50967, 1.57713, 1.67484, 1.82327, 2.0536, 2.4179" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0442834, 0.113003, 0.160755, 0.240713, 0.374981, 0.599656, 0.974667", \
            "0.044226, 0.112924, 0.160652, 0.240549, 0.374817, 0.599465, 0.974479", \
            "0.0441757, 0.112948, 0.160633, 0.240569, 0.374801, 0.599459, 0.97445", \
            "0.0445842, 0.11304, 0.160662, 0.240559, 0.374802, 0.599437, 0.974443", \
            "0.0493649, 0.114644, 0.161268, 0.240655, 0.374814, 0.599436, 0.974435", \
            "0.0550401, 0.119804, 0.165976, 0.243975, 0.376241, 0.599507, 0.974438", \
            "0.0606557, 0.125494, 0.171008, 0.248896, 0.381382, 0.604058, 0.976086" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00840377, 0.0104176, 0.0113036, 0.0126412, 0.0148416, 0.0184633, 0.0244735", \
            "0.00851309, 0.0104481, 0.0114033, 0.0128957, 0.0151343, 0.0187747, 0.0247915", \
            "0.00900312, 0.0108833, 0.0118631, 0.0132827, 0.0155663, 0.0192417, 0.0252804", \
            "0.0101733, 0.0120394, 0.0130404, 0.0145429, 0.0168841, 0.0206172, 0.0267", \
            "0.0125208, 0.0144394, 0.0154665, 0.0170147, 0.0194292, 0.0232496, 0.0294143", \
            "0.0169817, 0.0190724, 0.0201676, 0.0217961, 0.0243134, 0.028278, 0.0346125", \
            "0.0252586, 0.027708, 0.0289552, 0.0307545, 0.0334736, 0.0376706, 0.0443028" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158797, 0.0191046, 0.0205717, 0.0226922, 0.0261529, 0.0317355, 0.0408952", \
            "0.0163602, 0.0195459, 0.0210545, 0.0232514, 0.0267232, 0.0323058, 0.0414591", \
            "0.017612, 0.0207246, 0.0222604, 0.0245002, 0.0280034, 0.0336071, 0.0427716", \
            "0.0206741, 0.0237399, 0.0252952, 0.027579, 0.0311305, 0.0367768, 0.0459713", \
            "0.0265975, 0.0299752, 0.0316296, 0.0340189, 0.0376778, 0.0434228, 0.0526955", \
            "0.037439, 0.0414588, 0.0433736, 0.0460715, 0.0500746, 0.0561567, 0.0657132", \
            "0.057576, 0.0626006, 0.0649544, 0.0681899, 0.072843, 0.0796978, 0.0901198" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00216125;
      rise_capacitance : 0.00217786;
      fall_capacitance : 0.00214463;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00276725;
      rise_capacitance : 0.00277024;
      fall_capacitance : 0.00276426;
    }
  }
}
