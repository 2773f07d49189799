/* ixsel_tt.lib: written by ixsel char from ngspice runs on the extracted cells */
library (ixsel_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5074;
  operating_conditions (ixsel_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ixsel_tt;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (MUX2I_X1) {
    area : 14.5152;
    cell_leakage_power : 175.795;
    leakage_power () {
      value : 114.019;
      when : "!D0&!D1&!S";
    }
    leakage_power () {
      value : 155.052;
      when : "!D0&!D1&S";
    }
    leakage_power () {
      value : 134.109;
      when : "!D0&D1&!S";
    }
    leakage_power () {
      value : 244.84;
      when : "!D0&D1&S";
    }
    leakage_power () {
      value : 203.807;
      when : "D0&!D1&!S";
    }
    leakage_power () {
      value : 175.142;
      when : "D0&!D1&S";
    }
    leakage_power () {
      value : 169.179;
      when : "D0&D1&!S";
    }
    leakage_power () {
      value : 210.212;
      when : "D0&D1&S";
    }
    pin (D0) {
      direction : input;
      capacitance : 0.00253436;
      rise_capacitance : 0.00253352;
      rise_capacitance_range (0.00223782, 0.00282248);
      fall_capacitance : 0.0025352;
      fall_capacitance_range (0.0022412, 0.00282254);
      max_transition : 2.5074;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00264904;
      rise_capacitance : 0.00264852;
      rise_capacitance_range (0.002348, 0.0029422);
      fall_capacitance : 0.00264957;
      fall_capacitance_range (0.00235077, 0.00294166);
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00524956;
      rise_capacitance : 0.00525136;
      rise_capacitance_range (0.00396004, 0.006536);
      fall_capacitance : 0.00524776;
      fall_capacitance_range (0.00394917, 0.00653748);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!((S&D1)|(!S&D0))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!S";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0524637, 0.1824, 0.271865, 0.419578, 0.666916, 1.07967, 1.76729", \
            "0.0778504, 0.208578, 0.298318, 0.446421, 0.694114, 1.10671, 1.79392", \
            "0.0962286, 0.232955, 0.322786, 0.470979, 0.718789, 1.13148, 1.8192", \
            "0.121821, 0.281683, 0.371753, 0.520106, 0.768048, 1.1809, 1.86863", \
            "0.154661, 0.363651, 0.467086, 0.61852, 0.866746, 1.27977, 1.9677", \
            "0.197142, 0.479541, 0.613285, 0.798466, 1.06377, 1.47747, 2.16562", \
            "0.250215, 0.634916, 0.815624, 1.05996, 1.39594, 1.86585, 2.56161" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0460538, 0.225363, 0.350331, 0.556999, 0.90301, 1.47964, 2.44062", \
            "0.0502722, 0.225365, 0.350326, 0.557002, 0.903011, 1.47962, 2.44061", \
            "0.0617432, 0.226085, 0.350335, 0.557003, 0.903012, 1.47964, 2.44062", \
            "0.0839053, 0.238965, 0.355099, 0.557043, 0.903012, 1.47964, 2.44063", \
            "0.122316, 0.287409, 0.390209, 0.575023, 0.90572, 1.47966, 2.44064", \
            "0.181692, 0.384353, 0.493335, 0.660974, 0.957786, 1.49484, 2.44066", \
            "0.27163, 0.541709, 0.674038, 0.864725, 1.15322, 1.62842, 2.49746" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0435953, 0.136081, 0.199455, 0.303982, 0.479047, 0.771683, 1.25864", \
            "0.07001, 0.164643, 0.228341, 0.333321, 0.508775, 0.800843, 1.28693", \
            "0.0900394, 0.192651, 0.256557, 0.361701, 0.537317, 0.829626, 1.31634", \
            "0.119166, 0.247658, 0.313149, 0.41864, 0.594504, 0.887054, 1.37417", \
            "0.15848, 0.336116, 0.417999, 0.532401, 0.708969, 1.00191, 1.48935", \
            "0.211965, 0.46401, 0.576596, 0.726438, 0.932609, 1.231, 1.71914", \
            "0.285937, 0.640626, 0.801071, 1.01128, 1.28893, 1.66052, 2.17749" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0334288, 0.154953, 0.239445, 0.379126, 0.612966, 1.00264, 1.652", \
            "0.038208, 0.154963, 0.23945, 0.379138, 0.612975, 1.00263, 1.65201", \
            "0.0490098, 0.15713, 0.239499, 0.379144, 0.61298, 1.00262, 1.652", \
            "0.0703346, 0.173816, 0.248297, 0.38071, 0.612988, 1.00265, 1.65202", \
            "0.108101, 0.225677, 0.291596, 0.407423, 0.621551, 1.00268, 1.65202", \
            "0.168118, 0.322137, 0.396934, 0.508284, 0.691494, 1.03413, 1.65485", \
            "0.259937, 0.481237, 0.578567, 0.711779, 0.90539, 1.20407, 1.74887" \
          );
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "S";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0545006, 0.184206, 0.273647, 0.421348, 0.668683, 1.08141, 1.76902", \
            "0.0792571, 0.210042, 0.299789, 0.447898, 0.695595, 1.10817, 1.79535", \
            "0.0974228, 0.234268, 0.324148, 0.472379, 0.720211, 1.13292, 1.82063", \
            "0.122828, 0.282737, 0.372937, 0.521383, 0.769387, 1.18228, 1.87003", \
            "0.155439, 0.364476, 0.468003, 0.619578, 0.86794, 1.28106, 1.96904", \
            "0.197679, 0.480158, 0.613977, 0.799267, 1.0647, 1.47859, 2.16686", \
            "0.25059, 0.635379, 0.81613, 1.06055, 1.39664, 1.86669, 2.56264" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0465019, 0.226352, 0.351381, 0.558098, 0.904143, 1.48079, 2.44177", \
            "0.0504935, 0.226356, 0.35139, 0.558093, 0.904146, 1.48078, 2.44177", \
            "0.0616097, 0.227056, 0.351388, 0.558107, 0.904131, 1.48078, 2.44179", \
            "0.0834042, 0.239741, 0.356074, 0.55814, 0.904138, 1.48078, 2.44179", \
            "0.121646, 0.28786, 0.390953, 0.575984, 0.906811, 1.48081, 2.4418", \
            "0.181053, 0.384582, 0.493779, 0.661651, 0.95871, 1.49592, 2.44181", \
            "0.270933, 0.541805, 0.674283, 0.865153, 1.15383, 1.6293, 2.4985" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411816, 0.133393, 0.196747, 0.301277, 0.476322, 0.768924, 1.25593", \
            "0.068956, 0.162808, 0.226414, 0.331337, 0.506753, 0.798797, 1.28485", \
            "0.0894124, 0.19116, 0.254874, 0.359891, 0.53543, 0.827689, 1.31438", \
            "0.118831, 0.246684, 0.31187, 0.417096, 0.592789, 0.88523, 1.37228", \
            "0.158326, 0.335575, 0.417223, 0.531341, 0.707563, 1.00028, 1.48759", \
            "0.211921, 0.463747, 0.576197, 0.725825, 0.931705, 1.22974, 1.7176", \
            "0.285977, 0.640497, 0.800881, 1.01099, 1.28844, 1.65975, 2.17638" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313975, 0.152648, 0.237122, 0.376788, 0.610623, 1.00027, 1.64966", \
            "0.0369317, 0.152662, 0.237127, 0.376782, 0.610612, 1.00026, 1.64965", \
            "0.0484205, 0.154916, 0.237173, 0.376786, 0.610632, 1.00027, 1.64966", \
            "0.0703316, 0.171997, 0.246168, 0.378403, 0.610646, 1.00028, 1.64968", \
            "0.108421, 0.22453, 0.290031, 0.405379, 0.619279, 1.00031, 1.64965", \
            "0.16857, 0.321503, 0.395963, 0.506905, 0.689635, 1.03193, 1.65253", \
            "0.260421, 0.480902, 0.578017, 0.710937, 0.904163, 1.20239, 1.74677" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "D0&!D1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0711261, 0.19547, 0.283852, 0.430866, 0.677448, 1.08977, 1.77726", \
            "0.0992162, 0.227271, 0.315839, 0.462769, 0.709295, 1.12026, 1.80621", \
            "0.119302, 0.247921, 0.336781, 0.483868, 0.730629, 1.14205, 1.82754", \
            "0.149006, 0.277241, 0.366445, 0.513783, 0.760615, 1.17241, 1.85862", \
            "0.190361, 0.319934, 0.408883, 0.555247, 0.802288, 1.21418, 1.90066", \
            "0.245652, 0.378835, 0.468007, 0.615371, 0.861807, 1.27267, 1.9596", \
            "0.317761, 0.463544, 0.553138, 0.70124, 0.948456, 1.36006, 2.04537" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0465255, 0.226352, 0.351387, 0.5581, 0.904131, 1.48077, 2.44179", \
            "0.0465821, 0.226354, 0.351385, 0.558102, 0.904134, 1.48077, 2.44177", \
            "0.044634, 0.226394, 0.351388, 0.558104, 0.904135, 1.4808, 2.44175", \
            "0.046705, 0.223774, 0.349658, 0.557926, 0.904149, 1.4808, 2.44178", \
            "0.0534875, 0.222568, 0.347495, 0.554963, 0.902277, 1.48082, 2.44176", \
            "0.06809, 0.225441, 0.348561, 0.553848, 0.900076, 1.47768, 2.44058", \
            "0.0915784, 0.23658, 0.355667, 0.559082, 0.902091, 1.47646, 2.43791" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064997, 0.154274, 0.217114, 0.321357, 0.496308, 0.788991, 1.27599", \
            "0.0949127, 0.185641, 0.248508, 0.352785, 0.527623, 0.819015, 1.30398", \
            "0.115232, 0.206654, 0.269549, 0.373835, 0.548843, 0.840843, 1.32732", \
            "0.143205, 0.235955, 0.298516, 0.402695, 0.577558, 0.869496, 1.35649", \
            "0.179489, 0.274834, 0.337802, 0.441743, 0.615835, 0.907505, 1.39432", \
            "0.22424, 0.325953, 0.389083, 0.493305, 0.667832, 0.958681, 1.44471", \
            "0.275832, 0.39271, 0.457099, 0.562538, 0.738063, 1.02957, 1.5155" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034132, 0.15496, 0.239433, 0.379131, 0.612968, 1.00262, 1.652", \
            "0.0348195, 0.154964, 0.239438, 0.379137, 0.612975, 1.00264, 1.65201", \
            "0.034847, 0.154811, 0.239471, 0.379138, 0.612971, 1.00263, 1.652", \
            "0.0381173, 0.153811, 0.238278, 0.378455, 0.612969, 1.00264, 1.65197", \
            "0.0458006, 0.154658, 0.237825, 0.377399, 0.611463, 1.00192, 1.65204", \
            "0.0599702, 0.160002, 0.240878, 0.378464, 0.61104, 1.00069, 1.65054", \
            "0.0829011, 0.176476, 0.252502, 0.38655, 0.616415, 1.00276, 1.65023" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!D0&D1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0317092, 0.162272, 0.252024, 0.399924, 0.647789, 1.06036, 1.74833", \
            "0.0552723, 0.18959, 0.279833, 0.428306, 0.676204, 1.0887, 1.77613", \
            "0.0690854, 0.217761, 0.307923, 0.456464, 0.704533, 1.11734, 1.80465", \
            "0.0874611, 0.275917, 0.365512, 0.513718, 0.761684, 1.17459, 1.86227", \
            "0.111075, 0.368836, 0.480057, 0.630451, 0.87755, 1.28995, 1.97749", \
            "0.14003, 0.489668, 0.645444, 0.847258, 1.11245, 1.52299, 2.20912", \
            "0.173266, 0.642965, 0.857244, 1.13999, 1.51115, 1.99232, 2.67746" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336027, 0.225255, 0.350331, 0.556998, 0.903003, 1.47963, 2.44062", \
            "0.0477125, 0.225071, 0.350332, 0.557, 0.903014, 1.47962, 2.44062", \
            "0.0625492, 0.229248, 0.350283, 0.556995, 0.903017, 1.47964, 2.44063", \
            "0.0862814, 0.257037, 0.361509, 0.557164, 0.903022, 1.47966, 2.44063", \
            "0.124107, 0.336988, 0.422044, 0.587856, 0.906533, 1.47966, 2.44061", \
            "0.186072, 0.471699, 0.576704, 0.719315, 0.985479, 1.49859, 2.44066", \
            "0.290392, 0.66762, 0.820455, 1.00791, 1.26752, 1.69224, 2.51299" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261814, 0.118275, 0.1818, 0.286451, 0.461426, 0.753423, 1.24106", \
            "0.0505497, 0.148844, 0.212724, 0.317832, 0.493323, 0.785301, 1.27132", \
            "0.064928, 0.179724, 0.243556, 0.348703, 0.524323, 0.816572, 1.30315", \
            "0.0846479, 0.240227, 0.30626, 0.411136, 0.586657, 0.878984, 1.36587", \
            "0.110771, 0.329357, 0.42075, 0.537783, 0.712525, 1.00439, 1.49116", \
            "0.144131, 0.449403, 0.580506, 0.747628, 0.962737, 1.25703, 1.74251", \
            "0.185034, 0.607299, 0.793036, 1.03297, 1.34251, 1.73715, 2.24964" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219068, 0.152605, 0.237116, 0.376795, 0.610627, 1.00026, 1.64961", \
            "0.0358737, 0.152567, 0.23713, 0.376792, 0.610627, 1.00029, 1.64964", \
            "0.0499945, 0.160334, 0.237872, 0.376805, 0.610624, 1.00028, 1.64965", \
            "0.0730512, 0.192632, 0.256041, 0.380386, 0.610634, 1.0003, 1.64967", \
            "0.110259, 0.27186, 0.325844, 0.423958, 0.624251, 1.00033, 1.64967", \
            "0.17112, 0.396463, 0.474592, 0.570717, 0.727127, 1.0449, 1.65232", \
            "0.272999, 0.584286, 0.706185, 0.840164, 1.02241, 1.28229, 1.78161" \
          );
        }
      }
      internal_power () {
        related_pin : "D0";
        when : "!S";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0064103, 0.00639403, 0.00626966, 0.00600281, 0.00560537, 0.00487017, 0.00360979", \
            "0.00629939, 0.00637137, 0.00630522, 0.00611876, 0.00572815, 0.00497867, 0.00367544", \
            "0.00628813, 0.00635463, 0.00630813, 0.00614758, 0.00578308, 0.00508555, 0.00386607", \
            "0.0063904, 0.00637986, 0.00634498, 0.00621449, 0.00588826, 0.00522741, 0.00402002", \
            "0.00692861, 0.00661645, 0.00654342, 0.00641382, 0.00612203, 0.00551224, 0.00435629", \
            "0.00859088, 0.00756431, 0.00731153, 0.00705543, 0.00671674, 0.00612529, 0.00502529", \
            "0.0124401, 0.0104068, 0.00972376, 0.0090383, 0.00836455, 0.0075957, 0.00646065" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00280176, 0.00284641, 0.00284818, 0.00282345, 0.00282816, 0.00284633, 0.00286117", \
            "0.00267769, 0.00279918, 0.00282308, 0.00283973, 0.00285425, 0.00286782, 0.00286647", \
            "0.00266605, 0.00277306, 0.00280184, 0.00282573, 0.002847, 0.00285959, 0.00287448", \
            "0.00277765, 0.00278832, 0.00280639, 0.00282637, 0.00284542, 0.00286136, 0.00287676", \
            "0.00331624, 0.00301645, 0.00296943, 0.00293721, 0.00291793, 0.00290805, 0.00290317", \
            "0.00494888, 0.00394128, 0.00369757, 0.00348342, 0.00330837, 0.00317672, 0.00308255", \
            "0.00877331, 0.0067114, 0.00603342, 0.00536324, 0.00475035, 0.00423395, 0.00382673" \
          );
        }
      }
      internal_power () {
        related_pin : "D1";
        when : "S";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00856096, 0.00856313, 0.00844289, 0.00818021, 0.00778577, 0.00705601, 0.00580389", \
            "0.00844981, 0.00853796, 0.00847512, 0.00829294, 0.00790517, 0.00715975, 0.00586593", \
            "0.00843878, 0.00852149, 0.00847882, 0.00832173, 0.00796109, 0.00726733, 0.00605218", \
            "0.0085346, 0.0085466, 0.00851616, 0.00838951, 0.00806674, 0.00740927, 0.00620699", \
            "0.0090576, 0.00878028, 0.008714, 0.00858936, 0.00830183, 0.0076963, 0.00654492", \
            "0.0107048, 0.00971949, 0.00947701, 0.00922955, 0.00889693, 0.00831126, 0.00721539", \
            "0.014543, 0.0125504, 0.0118793, 0.0112057, 0.010542, 0.00978119, 0.00865189" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000541304, 0.000595879, 0.000609338, 0.00061462, 0.000623876, 0.000646329, 0.000673938", \
            "0.000411345, 0.0005389, 0.000563476, 0.000583695, 0.000600016, 0.000611973, 0.000620065", \
            "0.000397305, 0.000510657, 0.00054085, 0.000567028, 0.000589483, 0.00060532, 0.000618691", \
            "0.000510291, 0.000524007, 0.000543599, 0.000565139, 0.000585423, 0.000601545, 0.000617102", \
            "0.00105142, 0.000750862, 0.000705001, 0.000674206, 0.000656484, 0.000648246, 0.000645943", \
            "0.00268432, 0.00167534, 0.00143198, 0.00121868, 0.00104502, 0.00091482, 0.000822846", \
            "0.00650862, 0.00444467, 0.00376696, 0.00309733, 0.00248523, 0.00197016, 0.00156425" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "D0&!D1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00663489, 0.00593227, 0.00569373, 0.00534807, 0.00486446, 0.00412236, 0.00289175", \
            "0.00619431, 0.00598317, 0.00576471, 0.00542342, 0.00487762, 0.00403898, 0.00270226", \
            "0.00617332, 0.00616019, 0.00599461, 0.00569299, 0.00520514, 0.00435905, 0.00303493", \
            "0.00643602, 0.00658897, 0.00650953, 0.00628826, 0.00584551, 0.00504729, 0.00378539", \
            "0.00736442, 0.007594, 0.00760933, 0.00751846, 0.00721667, 0.00655841, 0.00529771", \
            "0.00975841, 0.00990366, 0.00997524, 0.0100098, 0.00991444, 0.00951204, 0.00855194", \
            "0.0153412, 0.0150713, 0.0151094, 0.0151829, 0.0152354, 0.0151446, 0.0146371" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114768, 0.0109098, 0.0107709, 0.010615, 0.0103096, 0.0103581, 0.010305", \
            "0.0113158, 0.0110154, 0.0109096, 0.0108273, 0.0107978, 0.0108049, 0.0105093", \
            "0.0113631, 0.011226, 0.0111224, 0.0110197, 0.0109383, 0.0109237, 0.0111038", \
            "0.0116749, 0.0117146, 0.0116411, 0.0115433, 0.0114426, 0.0113577, 0.0113086", \
            "0.012638, 0.0127943, 0.0127752, 0.0127112, 0.0126168, 0.0125155, 0.0124605", \
            "0.0150078, 0.0151749, 0.0152104, 0.0152058, 0.0151511, 0.0150579, 0.0149668", \
            "0.0203111, 0.0203375, 0.0203963, 0.0204434, 0.0204523, 0.020408, 0.0203184" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!D0&D1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00962778, 0.00996169, 0.00984399, 0.00953037, 0.0091437, 0.00839664, 0.0071864", \
            "0.00946897, 0.0097622, 0.00977682, 0.00966635, 0.00936851, 0.0085882, 0.00740406", \
            "0.00978498, 0.00986838, 0.0098828, 0.00978702, 0.00947648, 0.00875648, 0.00761862", \
            "0.0106646, 0.0103977, 0.0103697, 0.0102723, 0.00998761, 0.00936897, 0.00815533", \
            "0.0127693, 0.0119504, 0.0117946, 0.0116168, 0.011311, 0.0107052, 0.00958538", \
            "0.0174502, 0.0157672, 0.0153624, 0.0149618, 0.0145025, 0.0138274, 0.0126851", \
            "0.0274107, 0.0244232, 0.0235717, 0.0227075, 0.0218327, 0.0208535, 0.0195266" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000269979, 0.000642329, 0.000661293, 0.000623319, 0.00062166, 0.000645615, 0.000715289", \
            "-1.12758e-05, 0.000381715, 0.000469842, 0.000539064, 0.000609796, 0.000680649, 0.000673073", \
            "0.000258353, 0.000463924, 0.00055265, 0.000630053, 0.000702697, 0.000756346, 0.000830428", \
            "0.0010959, 0.000935212, 0.000980816, 0.00104165, 0.00110283, 0.00115048, 0.00121367", \
            "0.00316901, 0.00240053, 0.00230618, 0.00226171, 0.00225691, 0.00226927, 0.00231507", \
            "0.00783215, 0.00612588, 0.00575022, 0.00543351, 0.0051943, 0.00503709, 0.00493009", \
            "0.0177865, 0.0147106, 0.0138459, 0.0130016, 0.0122287, 0.011586, 0.0110926" \
          );
        }
      }
    }
  }
  cell (TINV_X1) {
    area : 9.072;
    cell_leakage_power : 122.623;
    leakage_power () {
      value : 110.567;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 132.233;
      when : "!A&EN";
    }
    leakage_power () {
      value : 75.939;
      when : "A&!EN";
    }
    leakage_power () {
      value : 171.754;
      when : "A&EN";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0027127;
      rise_capacitance : 0.00271311;
      rise_capacitance_range (0.00242612, 0.0030001);
      fall_capacitance : 0.00271228;
      fall_capacitance_range (0.00242492, 0.00299964);
      max_transition : 2.5074;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.00448321;
      rise_capacitance : 0.00450209;
      rise_capacitance_range (0.0041589, 0.00484528);
      fall_capacitance : 0.00446433;
      fall_capacitance_range (0.00430143, 0.00462723);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      capacitance : 0.0017599;
      rise_capacitance : 0.00175995;
      rise_capacitance_range (0.00175993, 0.00175996);
      fall_capacitance : 0.00175985;
      fall_capacitance_range (0.00175984, 0.00175986);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EN";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042549, 0.172584, 0.262028, 0.409727, 0.657051, 1.06978, 1.75739", \
            "0.0660674, 0.198413, 0.288156, 0.436255, 0.683938, 1.09651, 1.78372", \
            "0.0813104, 0.222689, 0.312552, 0.460762, 0.708575, 1.12127, 1.80899", \
            "0.101276, 0.271113, 0.36141, 0.509814, 0.757788, 1.17065, 1.85839", \
            "0.125797, 0.350338, 0.455705, 0.608103, 0.856411, 1.26948, 1.95743", \
            "0.157792, 0.461731, 0.598625, 0.786213, 1.05326, 1.46709, 2.1553", \
            "0.196562, 0.610529, 0.795782, 1.04386, 1.38274, 1.85472, 2.55118" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0304151, 0.210486, 0.335535, 0.542259, 0.888305, 1.46494, 2.42593", \
            "0.0365292, 0.210488, 0.33554, 0.542263, 0.88831, 1.46496, 2.42591", \
            "0.047012, 0.211591, 0.335541, 0.542268, 0.888302, 1.46497, 2.42596", \
            "0.0669822, 0.225595, 0.341002, 0.542386, 0.888308, 1.46497, 2.42595", \
            "0.101238, 0.275042, 0.377522, 0.56137, 0.891312, 1.46497, 2.42596", \
            "0.152921, 0.370166, 0.480633, 0.64895, 0.944545, 1.48076, 2.42597", \
            "0.231399, 0.523759, 0.658842, 0.851489, 1.14115, 1.61572, 2.48364" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328702, 0.125377, 0.188724, 0.293245, 0.468277, 0.760851, 1.24787", \
            "0.0588075, 0.154768, 0.218377, 0.323292, 0.498701, 0.790735, 1.27679", \
            "0.0760891, 0.18311, 0.246833, 0.351846, 0.527377, 0.819629, 1.30631", \
            "0.0997953, 0.237885, 0.303809, 0.409047, 0.58474, 0.87718, 1.36422", \
            "0.130854, 0.324056, 0.407665, 0.52316, 0.699511, 0.992225, 1.47954", \
            "0.173765, 0.447556, 0.563282, 0.715389, 0.923009, 1.22168, 1.70955", \
            "0.23348, 0.617423, 0.782548, 0.996568, 1.27703, 1.65044, 2.16832" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208837, 0.142244, 0.226728, 0.366406, 0.60024, 0.989901, 1.63924", \
            "0.0281102, 0.142246, 0.226737, 0.366412, 0.600255, 0.989898, 1.63929", \
            "0.0386796, 0.145117, 0.226882, 0.366411, 0.600244, 0.98989, 1.63926", \
            "0.0586377, 0.163496, 0.236745, 0.368355, 0.600254, 0.989925, 1.63925", \
            "0.0928065, 0.216358, 0.282202, 0.39647, 0.609456, 0.989964, 1.63933", \
            "0.145503, 0.311771, 0.387484, 0.499036, 0.68123, 1.02242, 1.64233", \
            "0.226094, 0.467732, 0.567386, 0.701986, 0.896237, 1.19454, 1.73758" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402613, 0.169764, 0.259261, 0.407025, 0.65427, 1.06703, 1.75483", \
            "0.0670985, 0.196303, 0.285832, 0.433787, 0.681299, 1.0931, 1.77741", \
            "0.08366, 0.212594, 0.302111, 0.45007, 0.697736, 1.10986, 1.79556", \
            "0.106325, 0.236201, 0.325229, 0.473167, 0.720832, 1.13356, 1.82018", \
            "0.135982, 0.269247, 0.358617, 0.505996, 0.753356, 1.16608, 1.85311", \
            "0.173335, 0.316388, 0.405956, 0.55379, 0.801225, 1.21305, 1.90079", \
            "0.218626, 0.385003, 0.476059, 0.62536, 0.873532, 1.28615, 1.97314" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319597, 0.210486, 0.335536, 0.542258, 0.888299, 1.46496, 2.42596", \
            "0.0309666, 0.210488, 0.335536, 0.542261, 0.888295, 1.46494, 2.42596", \
            "0.032155, 0.209515, 0.335548, 0.542261, 0.888315, 1.46496, 2.42595", \
            "0.0364279, 0.207974, 0.333599, 0.54142, 0.888322, 1.46497, 2.42596", \
            "0.0453399, 0.207353, 0.332234, 0.539571, 0.886516, 1.46483, 2.42596", \
            "0.0602955, 0.210096, 0.333502, 0.539212, 0.885223, 1.46244, 2.42479", \
            "0.0849791, 0.221522, 0.34102, 0.544753, 0.887779, 1.46211, 2.42303" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201849, 0.110753, 0.174107, 0.278639, 0.453657, 0.745832, 1.23306", \
            "0.0409132, 0.142169, 0.205616, 0.310389, 0.485645, 0.77748, 1.2634", \
            "0.0502387, 0.173402, 0.236763, 0.341506, 0.516815, 0.808844, 1.29529", \
            "0.057417, 0.232844, 0.299516, 0.404063, 0.579274, 0.871351, 1.35807", \
            "0.0512327, 0.31595, 0.410732, 0.529896, 0.704699, 0.996521, 1.48322", \
            "0.00150043, 0.413238, 0.556401, 0.731371, 0.951307, 1.24737, 1.7334", \
            "-0.169469, 0.491701, 0.715444, 0.983313, 1.31137, 1.71733, 2.23568" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137802, 0.142242, 0.226731, 0.366408, 0.600251, 0.989884, 1.63924", \
            "0.0285448, 0.14241, 0.226738, 0.366415, 0.600254, 0.989911, 1.63929", \
            "0.0413172, 0.150249, 0.227576, 0.366426, 0.600261, 0.989921, 1.63928", \
            "0.0635133, 0.183108, 0.245871, 0.370161, 0.600275, 0.989916, 1.63929", \
            "0.103331, 0.265047, 0.317431, 0.414635, 0.614309, 0.989956, 1.63932", \
            "0.17913, 0.399046, 0.473767, 0.567215, 0.720499, 1.03597, 1.64207", \
            "0.320436, 0.617788, 0.735028, 0.861859, 1.03246, 1.28328, 1.77552" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00838817, 0.00838817, 0.00838817, 0.00838817, 0.00838817, 0.00838817, 0.00838817", \
            "0.00624897, 0.00624897, 0.00624897, 0.00624897, 0.00624897, 0.00624897, 0.00624897", \
            "0.00556693, 0.00556693, 0.00556693, 0.00556693, 0.00556693, 0.00556693, 0.00556693", \
            "0.00493142, 0.00493142, 0.00493142, 0.00493142, 0.00493142, 0.00493142, 0.00493142", \
            "0.00470893, 0.00470893, 0.00470893, 0.00470893, 0.00470893, 0.00470893, 0.00470893", \
            "0.00651164, 0.00651164, 0.00651164, 0.00651164, 0.00651164, 0.00651164, 0.00651164", \
            "0.016836, 0.016836, 0.016836, 0.016836, 0.016836, 0.016836, 0.016836" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118492, 0.0118492, 0.0118492, 0.0118492, 0.0118492, 0.0118492, 0.0118492", \
            "0.0595027, 0.0595027, 0.0595027, 0.0595027, 0.0595027, 0.0595027, 0.0595027", \
            "0.111091, 0.111091, 0.111091, 0.111091, 0.111091, 0.111091, 0.111091", \
            "0.216475, 0.216475, 0.216475, 0.216475, 0.216475, 0.216475, 0.216475", \
            "0.429489, 0.429489, 0.429489, 0.429489, 0.429489, 0.429489, 0.429489", \
            "0.857839, 0.857839, 0.857839, 0.857839, 0.857839, 0.857839, 0.857839", \
            "1.72153, 1.72153, 1.72153, 1.72153, 1.72153, 1.72153, 1.72153" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391611, 0.0391611, 0.0391611, 0.0391611, 0.0391611, 0.0391611, 0.0391611", \
            "0.0633861, 0.0633861, 0.0633861, 0.0633861, 0.0633861, 0.0633861, 0.0633861", \
            "0.0830302, 0.0830302, 0.0830302, 0.0830302, 0.0830302, 0.0830302, 0.0830302", \
            "0.108873, 0.108873, 0.108873, 0.108873, 0.108873, 0.108873, 0.108873", \
            "0.140012, 0.140012, 0.140012, 0.140012, 0.140012, 0.140012, 0.140012", \
            "0.150432, 0.150432, 0.150432, 0.150432, 0.150432, 0.150432, 0.150432", \
            "0.165939, 0.165939, 0.165939, 0.165939, 0.165939, 0.165939, 0.165939" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0546373, 0.0546373, 0.0546373, 0.0546373, 0.0546373, 0.0546373, 0.0546373", \
            "0.143742, 0.143742, 0.143742, 0.143742, 0.143742, 0.143742, 0.143742", \
            "0.0411514, 0.0411514, 0.0411514, 0.0411514, 0.0411514, 0.0411514, 0.0411514", \
            "0.0663899, 0.0663899, 0.0663899, 0.0663899, 0.0663899, 0.0663899, 0.0663899", \
            "0.105107, 0.105107, 0.105107, 0.105107, 0.105107, 0.105107, 0.105107", \
            "0.140844, 0.140844, 0.140844, 0.140844, 0.140844, 0.140844, 0.140844", \
            "0.216749, 0.216749, 0.216749, 0.216749, 0.216749, 0.216749, 0.216749" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "EN";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00645077, 0.00650355, 0.00641093, 0.00617671, 0.00580819, 0.00509791, 0.00385756", \
            "0.00634078, 0.00646683, 0.00643142, 0.00627977, 0.00592023, 0.00519646, 0.00391968", \
            "0.00633752, 0.00644304, 0.00642503, 0.00629881, 0.00596877, 0.00529872, 0.00410008", \
            "0.00646387, 0.00646279, 0.00644952, 0.00635086, 0.00605983, 0.00542937, 0.00424794", \
            "0.00707352, 0.00670456, 0.00663992, 0.00653225, 0.00627325, 0.00569731, 0.00457171", \
            "0.00884643, 0.00768035, 0.00741758, 0.00716487, 0.0068452, 0.00628588, 0.00521993", \
            "0.0127943, 0.010581, 0.00986794, 0.00916365, 0.00848659, 0.00773281, 0.00662624" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000166975, -9.34998e-05, -8.00834e-05, -7.52906e-05, -6.66683e-05, -4.54424e-05, -1.78686e-05", \
            "-0.00029968, -0.000151354, -0.000125719, -0.000105356, -8.92541e-05, -7.73224e-05, -6.92665e-05", \
            "-0.000300672, -0.000179325, -0.000148078, -0.000121656, -9.94118e-05, -8.39767e-05, -7.07669e-05", \
            "-0.000154376, -0.000162383, -0.000143419, -0.000122391, -0.000102703, -8.72107e-05, -7.22319e-05", \
            "0.000470994, 7.78554e-05, 2.54285e-05, -9.25034e-06, -2.93899e-05, -3.92484e-05, -4.26948e-05", \
            "0.00223668, 0.00103832, 0.000773722, 0.000547159, 0.000365667, 0.000230884, 0.000136157", \
            "0.00618503, 0.00387903, 0.00315708, 0.00245532, 0.00182262, 0.00129542, 0.00088257" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00272049, 0.0027517, 0.00267149, 0.00246055, 0.00207967, 0.00138584, 0.000175902", \
            "0.0026413, 0.00269455, 0.00263981, 0.00248445, 0.00207834, 0.00137514, -3.39386e-06", \
            "0.00281266, 0.00287818, 0.00283813, 0.00270119, 0.00235526, 0.00165722, 0.000416172", \
            "0.00328058, 0.00337001, 0.00335242, 0.00325286, 0.00297505, 0.00233214, 0.00117169", \
            "0.00439845, 0.00451773, 0.00452788, 0.00448816, 0.00430169, 0.00380867, 0.00271759", \
            "0.00687951, 0.00703632, 0.00706354, 0.00707767, 0.0070198, 0.0067246, 0.00585436", \
            "0.012164, 0.0123717, 0.0124098, 0.0124437, 0.0124658, 0.0124007, 0.0119757" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000342789, 0.000370399, 0.00034516, 0.000311103, 0.000327027, 0.000344372, 0.000351888", \
            "0.000287849, 0.000330588, 0.000336168, 0.000344424, 0.000368697, 0.000379773, 0.000364401", \
            "0.000488912, 0.000508653, 0.000513624, 0.000523282, 0.000519112, 0.000555624, 0.000591157", \
            "0.00102952, 0.000996011, 0.000998339, 0.00100303, 0.0010141, 0.00103504, 0.00102229", \
            "0.00229764, 0.00215865, 0.00215302, 0.00215164, 0.00215391, 0.00216889, 0.00218368", \
            "0.00503846, 0.00473329, 0.00471074, 0.0046981, 0.00469454, 0.00469073, 0.00470887", \
            "0.0106692, 0.0101859, 0.0101336, 0.0100983, 0.0100778, 0.010068, 0.0100588" \
          );
        }
      }
    }
  }
}
