/* ----------------------------------------------------------------------
   skelc_tt_function_iq.lib    typical library with an undeclared IQ
   ----------------------------------------------------------------------
   A test case for tests/views.test. It is lib/skelc_tt.lib as make lib
   wrote it before IQ became an internal pin: Z has function "IQ" and no
   pin IQ is declared. ABC must refuse it and OpenSTA must list IQ with
   an unknown direction. */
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
      value : 123.757;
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
    pin (Z) {
      direction : "output";
      function : "IQ";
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
            "0.0857224, 0.158104, 0.204999, 0.281826, 0.409792, 0.622438, 0.976544", \
            "0.117118, 0.189422, 0.236411, 0.313338, 0.44138, 0.65407, 1.00819", \
            "0.146337, 0.218735, 0.265797, 0.342815, 0.470944, 0.683702, 1.03787", \
            "0.196345, 0.270795, 0.31799, 0.395123, 0.523378, 0.736248, 1.0905", \
            "0.27934, 0.358789, 0.407075, 0.48534, 0.614508, 0.828045, 1.1828", \
            "0.418363, 0.508189, 0.558705, 0.639437, 0.771759, 0.98881, 1.34645", \
            "0.657744, 0.765778, 0.821234, 0.907041, 1.04519, 1.26941, 1.63603" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336681, 0.12164, 0.184657, 0.289385, 0.465045, 0.757961, 1.24626", \
            "0.0338838, 0.121629, 0.18464, 0.289367, 0.465004, 0.757907, 1.2462", \
            "0.0352945, 0.121725, 0.184652, 0.289365, 0.465001, 0.757902, 1.24619", \
            "0.0399482, 0.123181, 0.185338, 0.289513, 0.464998, 0.7579, 1.24619", \
            "0.0477093, 0.127165, 0.188316, 0.291643, 0.466152, 0.758114, 1.24618", \
            "0.0590701, 0.134165, 0.193518, 0.295876, 0.470137, 0.761529, 1.24779", \
            "0.0725296, 0.145489, 0.202156, 0.302292, 0.475842, 0.767932, 1.2549" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.141445, 0.228201, 0.276848, 0.353826, 0.479728, 0.687194, 1.03121", \
            "0.173053, 0.259851, 0.308659, 0.38575, 0.511711, 0.71919, 1.06318", \
            "0.207872, 0.294795, 0.343824, 0.421101, 0.547192, 0.754749, 1.09879", \
            "0.280244, 0.368865, 0.418422, 0.496186, 0.622659, 0.83048, 1.17469", \
            "0.413927, 0.51148, 0.563413, 0.643232, 0.771454, 0.980622, 1.32578", \
            "0.656649, 0.769131, 0.826851, 0.913462, 1.04892, 1.26457, 1.61502", \
            "1.10674, 1.24071, 1.30735, 1.40488, 1.55386, 1.78632, 2.1554" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0447586, 0.113506, 0.161259, 0.240971, 0.375349, 0.60008, 0.975143", \
            "0.0447784, 0.113502, 0.161222, 0.240926, 0.375285, 0.600009, 0.97506", \
            "0.0448268, 0.113512, 0.161236, 0.240916, 0.375289, 0.599999, 0.975047", \
            "0.0461605, 0.113699, 0.161305, 0.240933, 0.375294, 0.600001, 0.97504", \
            "0.0507981, 0.116693, 0.163087, 0.241528, 0.375342, 0.600001, 0.975039", \
            "0.0559501, 0.122392, 0.168523, 0.246339, 0.378531, 0.600987, 0.97504", \
            "0.0613699, 0.128764, 0.174795, 0.252492, 0.384955, 0.607697, 0.979686" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00760962, 0.00956567, 0.0104686, 0.0118462, 0.0140648, 0.0177008, 0.0237199", \
            "0.00777633, 0.00970094, 0.0106377, 0.0120482, 0.0142934, 0.0179484, 0.0239799", \
            "0.00816468, 0.0100718, 0.0110368, 0.01248, 0.0147548, 0.0184326, 0.0244801", \
            "0.00909653, 0.0109983, 0.0119975, 0.0134884, 0.0158137, 0.0195346, 0.0256143", \
            "0.0110212, 0.0129503, 0.0139807, 0.0155283, 0.017934, 0.0217401, 0.027893", \
            "0.0147431, 0.0167833, 0.0178656, 0.0194826, 0.0219898, 0.0259371, 0.032255", \
            "0.0216374, 0.0239259, 0.0251194, 0.0268661, 0.0295287, 0.0336782, 0.0402662" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161575, 0.0193674, 0.0208513, 0.02305, 0.0265025, 0.0320581, 0.0411546", \
            "0.0166235, 0.0198083, 0.0213126, 0.0235306, 0.0269979, 0.0325629, 0.0416643", \
            "0.0176036, 0.0207446, 0.0222744, 0.0245208, 0.0280123, 0.0335947, 0.0427075", \
            "0.0199821, 0.0231604, 0.0247328, 0.027033, 0.0305766, 0.0362004, 0.0453421", \
            "0.0245665, 0.0280374, 0.0297417, 0.0321951, 0.0358928, 0.0416484, 0.0508892", \
            "0.0329838, 0.03697, 0.0389066, 0.0416618, 0.0457383, 0.0519105, 0.0615315", \
            "0.0485023, 0.0533024, 0.0556038, 0.0588235, 0.0634915, 0.0704166, 0.080965" \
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
            "0.0881468, 0.160815, 0.207631, 0.284375, 0.412257, 0.624842, 0.978908", \
            "0.121558, 0.19392, 0.240977, 0.317921, 0.445929, 0.658554, 1.01261", \
            "0.154861, 0.22708, 0.274195, 0.351268, 0.479415, 0.692147, 1.04627", \
            "0.21126, 0.285652, 0.332811, 0.409947, 0.538222, 0.751098, 1.10533", \
            "0.304014, 0.383954, 0.432338, 0.510863, 0.640146, 0.853687, 1.20844", \
            "0.458899, 0.55188, 0.602923, 0.684219, 0.817132, 1.03483, 1.39264", \
            "0.727611, 0.843254, 0.900777, 0.98877, 1.12904, 1.35508, 1.72322" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337909, 0.121652, 0.184726, 0.28946, 0.465101, 0.758017, 1.24631", \
            "0.0338485, 0.121634, 0.184636, 0.289368, 0.465011, 0.757913, 1.24621", \
            "0.0353615, 0.12171, 0.184651, 0.289351, 0.464999, 0.757899, 1.24619", \
            "0.0412183, 0.12348, 0.185528, 0.289501, 0.464994, 0.757895, 1.24618", \
            "0.0508512, 0.127492, 0.18868, 0.292057, 0.466443, 0.758139, 1.24618", \
            "0.0637906, 0.134864, 0.193582, 0.295867, 0.47047, 0.761853, 1.24795", \
            "0.0780464, 0.147284, 0.20258, 0.301864, 0.475281, 0.767643, 1.25487" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.144463, 0.231264, 0.27977, 0.356647, 0.482514, 0.690003, 1.03409", \
            "0.179307, 0.266115, 0.314926, 0.391977, 0.517881, 0.725312, 1.06929", \
            "0.221475, 0.308207, 0.357293, 0.434615, 0.560713, 0.768254, 1.11228", \
            "0.310932, 0.398378, 0.447817, 0.525538, 0.651995, 0.859793, 1.20398", \
            "0.480857, 0.576238, 0.627286, 0.706442, 0.834119, 1.04285, 1.38769", \
            "0.791461, 0.903604, 0.96077, 1.04649, 1.18007, 1.39369, 1.74227", \
            "1.37258, 1.50978, 1.57705, 1.67478, 1.82306, 2.05331, 2.41759" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0448988, 0.113564, 0.161349, 0.241055, 0.375452, 0.600184, 0.975251", \
            "0.0448443, 0.113481, 0.161243, 0.240922, 0.3753, 0.600014, 0.975068", \
            "0.044706, 0.113521, 0.161222, 0.24093, 0.375282, 0.6, 0.975044", \
            "0.0451002, 0.113607, 0.161261, 0.24092, 0.375286, 0.599992, 0.975028", \
            "0.049926, 0.115218, 0.161863, 0.241055, 0.375296, 0.599988, 0.975028", \
            "0.0556349, 0.120379, 0.166585, 0.244415, 0.376729, 0.600049, 0.975024", \
            "0.061369, 0.126052, 0.171618, 0.249214, 0.381905, 0.604629, 0.976698" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00846326, 0.0104827, 0.0113646, 0.0127117, 0.0149005, 0.0185126, 0.0245154", \
            "0.00854829, 0.0104919, 0.0114483, 0.012866, 0.0151023, 0.0187392, 0.024752", \
            "0.00902731, 0.0109155, 0.0118981, 0.013361, 0.0156458, 0.0193201, 0.0253565", \
            "0.0101906, 0.0120609, 0.0130649, 0.0145701, 0.0169137, 0.0206467, 0.0267283", \
            "0.0125369, 0.0144535, 0.0154824, 0.0170347, 0.0194529, 0.0232749, 0.0294403", \
            "0.017002, 0.0190828, 0.0201776, 0.0218082, 0.0243302, 0.0282966, 0.0346337", \
            "0.0252897, 0.0277181, 0.0289619, 0.0307623, 0.0334804, 0.0376804, 0.044315" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161492, 0.019359, 0.0208166, 0.0229891, 0.0264239, 0.0319859, 0.0411272", \
            "0.016595, 0.0197694, 0.0212722, 0.0234817, 0.026938, 0.032509, 0.0416513", \
            "0.0178369, 0.0209387, 0.022471, 0.0247205, 0.0282127, 0.0338086, 0.0429662", \
            "0.0208953, 0.0239507, 0.0255043, 0.0277971, 0.0313413, 0.0369825, 0.0461725", \
            "0.0268186, 0.0301806, 0.0318334, 0.0342318, 0.0378849, 0.0436262, 0.0528956", \
            "0.0376629, 0.0416565, 0.0435673, 0.0462754, 0.0502755, 0.0563544, 0.06591", \
            "0.0577931, 0.062793, 0.0651396, 0.0683817, 0.0730298, 0.0798865, 0.0903091" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0023056;
      rise_capacitance : 0.00231825;
      fall_capacitance : 0.00229295;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00293727;
      rise_capacitance : 0.00294076;
      fall_capacitance : 0.00293378;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
  }
  cell (c2cv_1) {
    area : 16.3296;
    cell_leakage_power : 268.886;
    leakage_power () {
      value : 151.116;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 266.361;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 297.405;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 275.539;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 286.949;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 335.944;
      when : "A&B&Z";
    }
    pin (Z) {
      direction : "output";
      function : "IQ";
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
            "0.130509, 0.203632, 0.248172, 0.320372, 0.440161, 0.639014, 0.969847", \
            "0.159471, 0.232375, 0.276931, 0.349163, 0.468989, 0.667863, 0.998702", \
            "0.187448, 0.260198, 0.304775, 0.377066, 0.496969, 0.695913, 1.0268", \
            "0.237947, 0.311294, 0.355806, 0.428113, 0.548105, 0.747164, 1.07816", \
            "0.315454, 0.39217, 0.43677, 0.508882, 0.628538, 0.827357, 1.1583", \
            "0.427297, 0.511257, 0.556337, 0.62839, 0.747847, 0.946346, 1.27674", \
            "0.584838, 0.682565, 0.729641, 0.802205, 0.92153, 1.11988, 1.45027" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0442854, 0.12622, 0.187062, 0.289237, 0.461422, 0.748957, 1.2284", \
            "0.0442413, 0.126218, 0.187049, 0.289196, 0.461389, 0.748913, 1.22835", \
            "0.0445068, 0.126295, 0.187079, 0.28921, 0.461387, 0.748903, 1.22833", \
            "0.0483103, 0.127176, 0.187436, 0.289287, 0.461397, 0.748907, 1.22833", \
            "0.0573958, 0.131639, 0.190299, 0.290716, 0.461905, 0.749022, 1.22834", \
            "0.0722457, 0.140749, 0.19647, 0.294522, 0.464174, 0.750329, 1.2289", \
            "0.0913248, 0.157571, 0.208797, 0.30209, 0.46834, 0.75301, 1.23099" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.208609, 0.282804, 0.321805, 0.381868, 0.478886, 0.638226, 0.902298", \
            "0.230999, 0.30484, 0.343815, 0.403875, 0.500895, 0.660229, 0.924285", \
            "0.255692, 0.329311, 0.368271, 0.428349, 0.525401, 0.684765, 0.948845", \
            "0.307025, 0.380583, 0.419602, 0.479777, 0.576937, 0.736405, 1.00057", \
            "0.399737, 0.475938, 0.515364, 0.57571, 0.672875, 0.832418, 1.09674", \
            "0.553187, 0.634845, 0.675508, 0.736762, 0.834355, 0.993842, 1.25776", \
            "0.807383, 0.898086, 0.941081, 1.00424, 1.10315, 1.26354, 1.52833" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511032, 0.111811, 0.154816, 0.227975, 0.353388, 0.565468, 0.920924", \
            "0.0511139, 0.111823, 0.154768, 0.227935, 0.353348, 0.565408, 0.920849", \
            "0.0511236, 0.111868, 0.154795, 0.227944, 0.353345, 0.565399, 0.920837", \
            "0.0517007, 0.11216, 0.155017, 0.228042, 0.353372, 0.565397, 0.920831", \
            "0.058342, 0.116246, 0.157862, 0.229661, 0.354039, 0.565553, 0.920848", \
            "0.069009, 0.124977, 0.16517, 0.235167, 0.3577, 0.567503, 0.921623", \
            "0.083708, 0.138333, 0.176459, 0.243871, 0.36381, 0.571629, 0.924465" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00848504, 0.00925274, 0.00943901, 0.0095886, 0.00970214, 0.0097865, 0.00984917", \
            "0.00835279, 0.00905945, 0.0092501, 0.00941302, 0.00954077, 0.00963588, 0.00970566", \
            "0.00828387, 0.00892229, 0.00911743, 0.00929671, 0.00944557, 0.00955962, 0.00964359", \
            "0.00824676, 0.00876945, 0.00896245, 0.00915854, 0.00933734, 0.00948379, 0.00959529", \
            "0.00846158, 0.00882017, 0.00898847, 0.00917758, 0.00936924, 0.00954248, 0.00968687", \
            "0.00926333, 0.00938542, 0.00951433, 0.00967763, 0.00986182, 0.0100459, 0.0102113", \
            "0.0111325, 0.0109494, 0.0110238, 0.0111466, 0.0113098, 0.0114956, 0.0116838" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0134969, 0.0145102, 0.014819, 0.0150788, 0.015275, 0.0153744, 0.0153454", \
            "0.0132187, 0.0141902, 0.0144966, 0.0147613, 0.0149644, 0.0150688, 0.0150424", \
            "0.0131641, 0.0140743, 0.0143771, 0.01465, 0.0148668, 0.0149837, 0.0149659", \
            "0.013233, 0.0140318, 0.0143309, 0.0146207, 0.0148667, 0.0150122, 0.0150152", \
            "0.0137192, 0.0143252, 0.0146038, 0.0149, 0.0151763, 0.0153626, 0.0154027", \
            "0.0151857, 0.0155372, 0.015775, 0.0160523, 0.0163354, 0.0165422, 0.0166004", \
            "0.018324, 0.0183835, 0.0185735, 0.0188273, 0.0191177, 0.0193531, 0.0194406" \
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
            "0.134984, 0.208192, 0.252684, 0.32478, 0.444447, 0.643191, 0.973946", \
            "0.163625, 0.236442, 0.280958, 0.353125, 0.472862, 0.671639, 1.00239", \
            "0.193921, 0.266442, 0.310976, 0.383226, 0.50307, 0.701936, 1.03274", \
            "0.24989, 0.323005, 0.367422, 0.43965, 0.559562, 0.758534, 1.08943", \
            "0.332025, 0.408693, 0.453096, 0.52526, 0.644963, 0.843696, 1.17451", \
            "0.445479, 0.53124, 0.575694, 0.647202, 0.766461, 0.965151, 1.29576", \
            "0.601508, 0.703757, 0.750668, 0.822276, 0.940767, 1.13874, 1.46917" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0442482, 0.126235, 0.187081, 0.289259, 0.46145, 0.748978, 1.22841", \
            "0.0443003, 0.126247, 0.187066, 0.289212, 0.461399, 0.748919, 1.22836", \
            "0.0443733, 0.126291, 0.187077, 0.289201, 0.461386, 0.748905, 1.22833", \
            "0.0496462, 0.127478, 0.187529, 0.289308, 0.461382, 0.7489, 1.22832", \
            "0.0619906, 0.132723, 0.191047, 0.291357, 0.462452, 0.749199, 1.22832", \
            "0.0793673, 0.143864, 0.197986, 0.295238, 0.464874, 0.751224, 1.2297", \
            "0.0995778, 0.164211, 0.212989, 0.303863, 0.468976, 0.753639, 1.23196" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.216336, 0.290937, 0.329959, 0.389987, 0.486942, 0.646227, 0.910279", \
            "0.23801, 0.311788, 0.350733, 0.410744, 0.507694, 0.666965, 0.930993", \
            "0.266445, 0.339926, 0.37883, 0.438848, 0.535832, 0.695131, 0.959171", \
            "0.327866, 0.401043, 0.439978, 0.500085, 0.597183, 0.756589, 1.0207", \
            "0.43846, 0.51416, 0.553582, 0.613809, 0.710901, 0.870357, 1.13457", \
            "0.610767, 0.692638, 0.732767, 0.793557, 0.891067, 1.05105, 1.31504", \
            "0.889457, 0.98252, 1.02487, 1.08683, 1.18455, 1.34425, 1.60896" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511651, 0.111865, 0.15486, 0.228038, 0.353457, 0.565524, 0.920972", \
            "0.0511127, 0.111825, 0.15482, 0.227964, 0.353365, 0.565423, 0.920872", \
            "0.0511298, 0.111895, 0.154833, 0.227966, 0.353356, 0.565403, 0.92084", \
            "0.0513991, 0.112112, 0.154997, 0.228026, 0.353362, 0.565389, 0.920824", \
            "0.0607426, 0.116937, 0.158351, 0.229978, 0.354099, 0.565531, 0.920833", \
            "0.0759982, 0.127661, 0.166632, 0.23605, 0.358781, 0.568743, 0.922615", \
            "0.0942951, 0.144769, 0.180252, 0.245464, 0.364313, 0.57223, 0.925921" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0089258, 0.0096977, 0.00986493, 0.00998078, 0.0100555, 0.0101056, 0.0101436", \
            "0.00863998, 0.00932194, 0.00950121, 0.00964562, 0.00974612, 0.00981068, 0.00985418", \
            "0.00851003, 0.00909909, 0.00928428, 0.00945395, 0.00958831, 0.00968187, 0.00974444", \
            "0.00845874, 0.00893232, 0.00911406, 0.00930143, 0.00947147, 0.00960494, 0.00969953", \
            "0.00878373, 0.00906236, 0.00921711, 0.0093961, 0.00957964, 0.00974401, 0.00987533", \
            "0.00977052, 0.00978143, 0.00989228, 0.0100414, 0.0102148, 0.01039, 0.0105463", \
            "0.0119451, 0.011618, 0.0116656, 0.0117662, 0.0119119, 0.0120847, 0.0122625" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138335, 0.0148634, 0.015158, 0.0153878, 0.0155538, 0.0156798, 0.0157811", \
            "0.0133517, 0.0143105, 0.0146017, 0.0148409, 0.0150189, 0.0151534, 0.0152595", \
            "0.0132742, 0.0141518, 0.0144365, 0.0146877, 0.0148858, 0.0150383, 0.0151568", \
            "0.0133676, 0.0140957, 0.0143772, 0.014653, 0.0148925, 0.0150859, 0.0152352", \
            "0.013955, 0.0144524, 0.0147137, 0.0149984, 0.0152752, 0.0155196, 0.0157162", \
            "0.0155992, 0.015782, 0.0159916, 0.0162496, 0.0165301, 0.0168043, 0.0170421", \
            "0.0190887, 0.0189113, 0.0190534, 0.0192672, 0.0195364, 0.0198367, 0.0201287" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0042037;
      rise_capacitance : 0.00419091;
      fall_capacitance : 0.00421649;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00470075;
      rise_capacitance : 0.00468554;
      fall_capacitance : 0.00471597;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
  }
}
