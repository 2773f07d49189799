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
      capacitance : 0.00253455;
      rise_capacitance : 0.00253371;
      rise_capacitance_range (0.00223787, 0.00282281);
      fall_capacitance : 0.00253539;
      fall_capacitance_range (0.00224124, 0.00282288);
      max_transition : 2.5074;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00264922;
      rise_capacitance : 0.0026487;
      rise_capacitance_range (0.00234804, 0.00294253);
      fall_capacitance : 0.00264975;
      fall_capacitance_range (0.00235081, 0.00294199);
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00524936;
      rise_capacitance : 0.00525116;
      rise_capacitance_range (0.00395961, 0.00653601);
      fall_capacitance : 0.00524756;
      fall_capacitance_range (0.0039487, 0.0065375);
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
            "0.0524631, 0.18233, 0.271721, 0.4193, 0.667052, 1.0795, 1.76754", \
            "0.077851, 0.208577, 0.298312, 0.446393, 0.693993, 1.10632, 1.79356", \
            "0.0962288, 0.232954, 0.322781, 0.470967, 0.718738, 1.13136, 1.81917", \
            "0.121823, 0.281683, 0.371752, 0.520103, 0.768022, 1.18082, 1.86856", \
            "0.154665, 0.363649, 0.467087, 0.618521, 0.866747, 1.27974, 1.96759", \
            "0.197154, 0.479537, 0.61328, 0.798466, 1.06377, 1.47746, 2.16559", \
            "0.250246, 0.634916, 0.815623, 1.05996, 1.39594, 1.86586, 2.5616" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0460535, 0.225362, 0.350343, 0.557015, 0.90304, 1.47969, 2.44067", \
            "0.0502784, 0.225372, 0.350347, 0.557021, 0.903033, 1.47968, 2.4407", \
            "0.061743, 0.226091, 0.350343, 0.557015, 0.903045, 1.4797, 2.4407", \
            "0.0839083, 0.238986, 0.355105, 0.557059, 0.903053, 1.4797, 2.44063", \
            "0.122312, 0.287404, 0.390241, 0.575068, 0.905775, 1.4797, 2.44072", \
            "0.181704, 0.384345, 0.493372, 0.661071, 0.957811, 1.49492, 2.4407", \
            "0.271611, 0.541692, 0.674097, 0.864823, 1.15332, 1.6286, 2.4976" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0435951, 0.135999, 0.199265, 0.303624, 0.479194, 0.771399, 1.25884", \
            "0.07001, 0.164637, 0.228326, 0.333276, 0.508619, 0.800364, 1.28577", \
            "0.0900362, 0.19265, 0.25655, 0.361675, 0.537239, 0.829387, 1.31556", \
            "0.119166, 0.247653, 0.313148, 0.418629, 0.594474, 0.886956, 1.37384", \
            "0.158486, 0.336108, 0.417993, 0.5324, 0.70896, 1.00186, 1.48922", \
            "0.211944, 0.464007, 0.576587, 0.726437, 0.932605, 1.23099, 1.71908", \
            "0.285954, 0.64061, 0.801073, 1.01126, 1.2889, 1.6605, 2.17749" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0334258, 0.154953, 0.239464, 0.379149, 0.613001, 1.00271, 1.65207", \
            "0.0382063, 0.154967, 0.239468, 0.379167, 0.613013, 1.00272, 1.65205", \
            "0.0490182, 0.157166, 0.23952, 0.379162, 0.613019, 1.00272, 1.65214", \
            "0.070332, 0.173845, 0.248331, 0.380763, 0.613005, 1.00271, 1.65209", \
            "0.108106, 0.22571, 0.291629, 0.407507, 0.621641, 1.00272, 1.65218", \
            "0.168141, 0.322159, 0.396938, 0.508376, 0.691547, 1.03429, 1.655", \
            "0.259961, 0.481237, 0.578596, 0.711848, 0.90553, 1.20431, 1.74914" \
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
            "0.0545004, 0.184136, 0.273508, 0.421064, 0.668807, 1.08127, 1.76931", \
            "0.0792577, 0.210038, 0.299781, 0.447869, 0.695469, 1.10774, 1.79499", \
            "0.0974219, 0.234269, 0.324147, 0.472367, 0.72016, 1.1328, 1.82057", \
            "0.122827, 0.282739, 0.372938, 0.521379, 0.769364, 1.1822, 1.86996", \
            "0.155439, 0.364477, 0.468005, 0.619576, 0.867942, 1.28103, 1.96894", \
            "0.197696, 0.480155, 0.61397, 0.799266, 1.0647, 1.47858, 2.16683", \
            "0.250616, 0.635373, 0.816131, 1.06055, 1.39664, 1.8667, 2.56263" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0465, 0.226359, 0.351393, 0.558104, 0.904171, 1.48084, 2.44186", \
            "0.0504957, 0.226363, 0.351397, 0.558121, 0.904173, 1.48084, 2.44186", \
            "0.0616107, 0.227066, 0.351399, 0.558125, 0.904167, 1.48084, 2.44186", \
            "0.0834131, 0.239764, 0.356103, 0.558145, 0.904189, 1.48084, 2.44181", \
            "0.121638, 0.287885, 0.390965, 0.576034, 0.906875, 1.48086, 2.44187", \
            "0.181054, 0.384572, 0.493807, 0.661746, 0.958727, 1.49602, 2.44184", \
            "0.270932, 0.541795, 0.674349, 0.865241, 1.15394, 1.62947, 2.49863" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411814, 0.133313, 0.196567, 0.300941, 0.476475, 0.768664, 1.2561", \
            "0.0689585, 0.162802, 0.226397, 0.331291, 0.506596, 0.798302, 1.28366", \
            "0.0894154, 0.191157, 0.254866, 0.35987, 0.535353, 0.82745, 1.3136", \
            "0.118827, 0.246684, 0.311869, 0.417085, 0.592761, 0.885133, 1.37195", \
            "0.158332, 0.335571, 0.417221, 0.531339, 0.707555, 1.00023, 1.48746", \
            "0.211901, 0.463744, 0.576187, 0.725826, 0.931699, 1.22973, 1.71754", \
            "0.285992, 0.64048, 0.800882, 1.01096, 1.28842, 1.65973, 2.1764" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031402, 0.152661, 0.23714, 0.376823, 0.610673, 1.00035, 1.6497", \
            "0.0369296, 0.152673, 0.237132, 0.376812, 0.610678, 1.00037, 1.64971", \
            "0.0484189, 0.154926, 0.237191, 0.376837, 0.610641, 1.00038, 1.64979", \
            "0.0703279, 0.172026, 0.246192, 0.378441, 0.610688, 1.00033, 1.6497", \
            "0.108419, 0.224559, 0.290043, 0.405477, 0.619366, 1.00034, 1.64982", \
            "0.168589, 0.321524, 0.395975, 0.506997, 0.689658, 1.03206, 1.65267", \
            "0.260456, 0.480907, 0.578048, 0.711011, 0.904327, 1.20263, 1.74703" \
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
            "0.0711253, 0.195427, 0.28379, 0.430586, 0.677503, 1.09016, 1.77747", \
            "0.0992164, 0.227274, 0.315826, 0.462688, 0.708738, 1.11968, 1.80325", \
            "0.119302, 0.247931, 0.336795, 0.483883, 0.730566, 1.14111, 1.82674", \
            "0.149006, 0.277252, 0.366463, 0.513808, 0.760655, 1.172, 1.85809", \
            "0.19036, 0.319953, 0.408901, 0.55529, 0.80234, 1.21414, 1.90016", \
            "0.245647, 0.378856, 0.468039, 0.615417, 0.861884, 1.2728, 1.9594", \
            "0.317818, 0.463581, 0.553171, 0.701288, 0.948542, 1.36022, 2.04545" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046522, 0.226353, 0.351387, 0.558115, 0.904171, 1.48084, 2.44184", \
            "0.0465845, 0.226364, 0.351397, 0.558122, 0.904175, 1.48084, 2.44186", \
            "0.0446375, 0.226403, 0.351408, 0.558119, 0.904177, 1.48084, 2.44183", \
            "0.0466905, 0.22378, 0.349678, 0.557933, 0.904175, 1.48083, 2.44186", \
            "0.053543, 0.22258, 0.347533, 0.554984, 0.902275, 1.48084, 2.44188", \
            "0.0680376, 0.225468, 0.348591, 0.553878, 0.900082, 1.47774, 2.44065", \
            "0.0918289, 0.236502, 0.35582, 0.559146, 0.902146, 1.47651, 2.43802" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0649959, 0.15421, 0.216991, 0.32121, 0.496541, 0.788609, 1.27604", \
            "0.0949137, 0.185644, 0.248501, 0.352731, 0.527338, 0.818279, 1.30215", \
            "0.115232, 0.206667, 0.269572, 0.373875, 0.548886, 0.840752, 1.32628", \
            "0.143203, 0.235969, 0.298542, 0.402741, 0.577638, 0.869623, 1.35662", \
            "0.179479, 0.274847, 0.33783, 0.441794, 0.615918, 0.907658, 1.39452", \
            "0.224228, 0.325971, 0.389114, 0.493353, 0.667925, 0.958852, 1.44501", \
            "0.27582, 0.392727, 0.457138, 0.562603, 0.738168, 1.02975, 1.51583" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0341294, 0.154971, 0.239454, 0.379135, 0.612985, 1.00271, 1.65212", \
            "0.0348323, 0.15498, 0.239469, 0.379142, 0.613014, 1.00272, 1.65213", \
            "0.0348526, 0.154821, 0.239505, 0.379169, 0.613011, 1.00271, 1.65207", \
            "0.0381251, 0.153824, 0.238291, 0.378489, 0.613043, 1.00273, 1.65215", \
            "0.045795, 0.154673, 0.237875, 0.377435, 0.611472, 1.00201, 1.65217", \
            "0.0599296, 0.160109, 0.240871, 0.378502, 0.611112, 1.00072, 1.65057", \
            "0.0831946, 0.176463, 0.25258, 0.386601, 0.616576, 1.00286, 1.65043" \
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
            "0.0317073, 0.162211, 0.251885, 0.3998, 0.647512, 1.06048, 1.74846", \
            "0.055271, 0.189581, 0.279803, 0.428232, 0.675994, 1.08817, 1.77632", \
            "0.0690851, 0.217756, 0.30791, 0.456425, 0.70442, 1.11703, 1.80422", \
            "0.0874615, 0.275916, 0.365503, 0.513697, 0.761634, 1.17444, 1.86188", \
            "0.111074, 0.368829, 0.480051, 0.630441, 0.877526, 1.28987, 1.97728", \
            "0.140033, 0.489662, 0.645437, 0.847249, 1.11243, 1.52296, 2.20902", \
            "0.173263, 0.642965, 0.857239, 1.13998, 1.51114, 1.99231, 2.67743" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336028, 0.225263, 0.35034, 0.557016, 0.903031, 1.47966, 2.4407", \
            "0.0477182, 0.225081, 0.350337, 0.557008, 0.903039, 1.47968, 2.44067", \
            "0.0625501, 0.229262, 0.350292, 0.557024, 0.903049, 1.47968, 2.44063", \
            "0.0862799, 0.257059, 0.361519, 0.557166, 0.90304, 1.4797, 2.44069", \
            "0.124108, 0.337003, 0.422064, 0.587871, 0.906571, 1.47972, 2.44064", \
            "0.186086, 0.471715, 0.576767, 0.719335, 0.985572, 1.49864, 2.4407", \
            "0.290324, 0.66765, 0.820499, 1.00791, 1.26759, 1.69239, 2.51317" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261845, 0.118203, 0.181641, 0.286162, 0.461509, 0.753747, 1.24038", \
            "0.0505493, 0.148832, 0.212694, 0.317747, 0.493098, 0.784702, 1.26999", \
            "0.0649266, 0.179716, 0.243537, 0.348658, 0.524195, 0.816243, 1.30221", \
            "0.0846476, 0.24022, 0.306253, 0.411114, 0.586594, 0.878804, 1.36543", \
            "0.11077, 0.329356, 0.420738, 0.537774, 0.712494, 1.00431, 1.49091", \
            "0.144129, 0.449403, 0.5805, 0.747617, 0.962708, 1.25699, 1.7424", \
            "0.185025, 0.607306, 0.79301, 1.03294, 1.34247, 1.73709, 2.2496" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219137, 0.152634, 0.237144, 0.376822, 0.610648, 1.00036, 1.64974", \
            "0.035861, 0.152594, 0.237152, 0.376829, 0.610678, 1.00033, 1.64977", \
            "0.0499948, 0.160358, 0.237892, 0.376819, 0.610658, 1.00031, 1.64974", \
            "0.0730507, 0.19263, 0.25608, 0.380441, 0.610689, 1.00037, 1.64977", \
            "0.110272, 0.27185, 0.325856, 0.424006, 0.624341, 1.00038, 1.64983", \
            "0.171118, 0.396461, 0.474654, 0.570756, 0.727201, 1.04504, 1.65248", \
            "0.272949, 0.58432, 0.706203, 0.840259, 1.02256, 1.28238, 1.78177" \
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
            "0.0064446, 0.00649047, 0.00646602, 0.00641012, 0.00646695, 0.00644193, 0.00645079", \
            "0.00633398, 0.00646543, 0.00649215, 0.00650792, 0.00648921, 0.00644629, 0.00645761", \
            "0.00632411, 0.0064348, 0.00646853, 0.00649731, 0.00651028, 0.00651402, 0.00648208", \
            "0.00643124, 0.00644268, 0.00646395, 0.00648922, 0.00650947, 0.00652033, 0.00652777", \
            "0.00697925, 0.00666732, 0.00661904, 0.00658927, 0.00657412, 0.00656774, 0.00654355", \
            "0.00865707, 0.00761657, 0.00736565, 0.00714317, 0.00696244, 0.00682924, 0.00672979", \
            "0.0125265, 0.0104707, 0.00978169, 0.00909479, 0.00845983, 0.00791743, 0.00749239" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00282221, 0.00286089, 0.00284987, 0.00282467, 0.00284867, 0.00286304, 0.00289512", \
            "0.00269874, 0.00282054, 0.0028423, 0.00285985, 0.00288125, 0.00290269, 0.00289086", \
            "0.00268807, 0.00279438, 0.00282327, 0.00284801, 0.00286428, 0.00288735, 0.00289887", \
            "0.00280253, 0.00281016, 0.00282835, 0.00284788, 0.00286653, 0.00288054, 0.00290533", \
            "0.00334682, 0.00303958, 0.00299164, 0.00295903, 0.00293956, 0.00292973, 0.00293074", \
            "0.00498837, 0.00396814, 0.00372199, 0.00350629, 0.00333057, 0.00319849, 0.00310605", \
            "0.00882413, 0.00674511, 0.00606294, 0.00538933, 0.00477414, 0.00425644, 0.00384994" \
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
            "0.00862002, 0.00869077, 0.0086731, 0.00862399, 0.00868807, 0.00867381, 0.00868618", \
            "0.00850879, 0.00865973, 0.0086934, 0.00871587, 0.00869954, 0.00866256, 0.00868341", \
            "0.00849931, 0.00862848, 0.00866858, 0.00870394, 0.0087254, 0.0087339, 0.00870667", \
            "0.00860219, 0.00863503, 0.00866236, 0.00869457, 0.00872099, 0.0087414, 0.00875356", \
            "0.00914093, 0.0088563, 0.00881508, 0.00879229, 0.00878444, 0.00878635, 0.00876934", \
            "0.0108133, 0.00980031, 0.00955717, 0.00934271, 0.00917036, 0.00904421, 0.00895317", \
            "0.014684, 0.0126502, 0.0119684, 0.0112896, 0.010664, 0.0101301, 0.00971337" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000561073, 0.000620336, 0.000626759, 0.000633675, 0.000644392, 0.000672695, 0.0007141", \
            "0.000431586, 0.000560094, 0.000584867, 0.000604891, 0.000620722, 0.000634505, 0.000641036", \
            "0.000418776, 0.000532184, 0.000562427, 0.000588631, 0.000610026, 0.000626512, 0.000640343", \
            "0.00053479, 0.000545901, 0.000565715, 0.000586918, 0.0006073, 0.00062488, 0.000638875", \
            "0.00108162, 0.000774099, 0.000727406, 0.000696338, 0.000678701, 0.000670585, 0.000668302", \
            "0.00272341, 0.00170235, 0.00145662, 0.0012418, 0.00106757, 0.000937142, 0.000845768", \
            "0.00655903, 0.00447853, 0.0037967, 0.00312366, 0.00250929, 0.00199304, 0.00158751" \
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
            "0.00669844, 0.00608568, 0.00595656, 0.0058255, 0.00578539, 0.00581922, 0.00583654", \
            "0.00625809, 0.00611682, 0.00600181, 0.00588605, 0.00569845, 0.00559655, 0.0054362", \
            "0.00623627, 0.00627453, 0.00619641, 0.00609064, 0.00597272, 0.0057941, 0.00572346", \
            "0.00650635, 0.00667649, 0.00665417, 0.00658939, 0.00650564, 0.00638196, 0.00630158", \
            "0.00745421, 0.00766755, 0.00769906, 0.00769054, 0.007638, 0.00752572, 0.00742098", \
            "0.00988056, 0.00998751, 0.0100528, 0.0100996, 0.0101022, 0.0100656, 0.00996926", \
            "0.0155079, 0.0151799, 0.0152039, 0.0152662, 0.0153221, 0.0153407, 0.0152383" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011499, 0.0109094, 0.0107592, 0.0105416, 0.0103708, 0.0103041, 0.0102794", \
            "0.0113388, 0.0110395, 0.0109396, 0.0108719, 0.010843, 0.01076, 0.0105713", \
            "0.0113861, 0.0112482, 0.0111448, 0.0110409, 0.0109745, 0.011036, 0.0111035", \
            "0.011701, 0.0117363, 0.0116625, 0.0115657, 0.0114733, 0.0113647, 0.011432", \
            "0.0126713, 0.0128178, 0.0127974, 0.0127331, 0.0126408, 0.0125472, 0.0125113", \
            "0.015053, 0.0152032, 0.0152359, 0.0152291, 0.015174, 0.0150798, 0.0149917", \
            "0.0203712, 0.0203749, 0.0204283, 0.0204709, 0.0204771, 0.0204327, 0.0203446" \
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
            "0.00965936, 0.0100322, 0.00999006, 0.00994676, 0.00995388, 0.00994211, 0.00996078", \
            "0.00950199, 0.00984871, 0.00995748, 0.0100599, 0.0100385, 0.00993446, 0.010092", \
            "0.00981816, 0.00994293, 0.0100318, 0.0101169, 0.0102013, 0.0101656, 0.0100677", \
            "0.010697, 0.0104593, 0.0104851, 0.0105406, 0.0106051, 0.0106397, 0.0105189", \
            "0.0127994, 0.0120008, 0.0118733, 0.0117991, 0.0117786, 0.0117807, 0.0116931", \
            "0.0174781, 0.0158099, 0.0154153, 0.0150591, 0.0147758, 0.0145766, 0.014456", \
            "0.0274371, 0.0244597, 0.0236135, 0.0227603, 0.0219467, 0.0212339, 0.020677" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000288193, 0.000654536, 0.0006484, 0.000624711, 0.000665283, 0.000681419, 0.00073867", \
            "8.09491e-06, 0.000403156, 0.000496021, 0.000575132, 0.000646308, 0.000732011, 0.000700041", \
            "0.000277938, 0.000485388, 0.00057399, 0.000653123, 0.000726428, 0.000784969, 0.000884043", \
            "0.00111525, 0.000957121, 0.00100366, 0.00106418, 0.00113479, 0.00116495, 0.00125157", \
            "0.00318752, 0.00242265, 0.00232874, 0.00228558, 0.0022784, 0.00229022, 0.00236599", \
            "0.00784966, 0.00614736, 0.00577272, 0.00545665, 0.00522011, 0.00506478, 0.00496025", \
            "0.0178031, 0.0147305, 0.0138672, 0.0130245, 0.0122536, 0.0116053, 0.0111168" \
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
      capacitance : 0.00271287;
      rise_capacitance : 0.00271329;
      rise_capacitance_range (0.00242615, 0.00300043);
      fall_capacitance : 0.00271245;
      fall_capacitance_range (0.00242495, 0.00299996);
      max_transition : 2.5074;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.00448315;
      rise_capacitance : 0.00450194;
      rise_capacitance_range (0.00415858, 0.00484529);
      fall_capacitance : 0.00446435;
      fall_capacitance_range (0.00430144, 0.00462727);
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0425487, 0.172516, 0.261886, 0.409445, 0.657179, 1.06965, 1.75767", \
            "0.0660696, 0.198409, 0.288148, 0.436227, 0.683813, 1.09611, 1.78336", \
            "0.0813085, 0.22269, 0.312548, 0.460744, 0.708524, 1.12114, 1.80893", \
            "0.101268, 0.271115, 0.361413, 0.509815, 0.757767, 1.17058, 1.85833", \
            "0.125795, 0.350337, 0.455707, 0.608107, 0.85641, 1.26946, 1.95733", \
            "0.157798, 0.461726, 0.598628, 0.786213, 1.05326, 1.4671, 2.15527", \
            "0.196518, 0.610499, 0.795769, 1.04386, 1.38273, 1.85472, 2.55121" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0304218, 0.210496, 0.335546, 0.542274, 0.888326, 1.46501, 2.42599", \
            "0.0365371, 0.210498, 0.335543, 0.542266, 0.88834, 1.465, 2.42601", \
            "0.0470178, 0.211608, 0.335558, 0.542273, 0.888333, 1.46502, 2.42599", \
            "0.0669977, 0.225626, 0.341019, 0.542429, 0.88833, 1.46501, 2.42604", \
            "0.101234, 0.275076, 0.37756, 0.561429, 0.891366, 1.46503, 2.42602", \
            "0.152913, 0.370154, 0.480661, 0.649, 0.944662, 1.48084, 2.4261", \
            "0.231465, 0.523787, 0.65891, 0.851561, 1.14127, 1.61594, 2.48391" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328702, 0.125298, 0.188544, 0.292905, 0.468436, 0.76062, 1.24804", \
            "0.0588073, 0.154764, 0.218361, 0.323246, 0.498542, 0.790234, 1.27559", \
            "0.0760881, 0.183107, 0.246826, 0.351825, 0.527296, 0.819397, 1.30553", \
            "0.099802, 0.237884, 0.303808, 0.409037, 0.584705, 0.877069, 1.36388", \
            "0.130846, 0.324052, 0.407663, 0.523157, 0.699496, 0.992189, 1.47941", \
            "0.173739, 0.44756, 0.56327, 0.715382, 0.922996, 1.22168, 1.7095", \
            "0.233434, 0.617432, 0.782532, 0.996544, 1.27701, 1.65041, 2.16833" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208926, 0.14225, 0.226736, 0.366434, 0.600297, 0.989993, 1.63942", \
            "0.0281016, 0.142264, 0.226758, 0.366451, 0.600304, 0.989991, 1.63942", \
            "0.038682, 0.145148, 0.226912, 0.366448, 0.600282, 0.989973, 1.63934", \
            "0.0586232, 0.163522, 0.236821, 0.368388, 0.600321, 0.990017, 1.63944", \
            "0.0928155, 0.216385, 0.282219, 0.396495, 0.609555, 0.990051, 1.63937", \
            "0.145552, 0.311817, 0.387491, 0.499114, 0.681326, 1.02263, 1.64244", \
            "0.226141, 0.467791, 0.567366, 0.702104, 0.896335, 1.19471, 1.73796" \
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
            "0.0402608, 0.169761, 0.2592, 0.406727, 0.654335, 1.06705, 1.75485", \
            "0.0670987, 0.196312, 0.285841, 0.433766, 0.680769, 1.09191, 1.77933", \
            "0.0836602, 0.212605, 0.302127, 0.45009, 0.697691, 1.10943, 1.79565", \
            "0.106319, 0.236212, 0.32525, 0.473196, 0.720874, 1.13321, 1.81983", \
            "0.135988, 0.269258, 0.358641, 0.506032, 0.753422, 1.16586, 1.85278", \
            "0.173321, 0.316401, 0.405984, 0.553829, 0.801298, 1.21317, 1.90051", \
            "0.21861, 0.385026, 0.476096, 0.625404, 0.873605, 1.2863, 1.97331" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319554, 0.21049, 0.33555, 0.542268, 0.888332, 1.465, 2.42603", \
            "0.0309861, 0.210499, 0.335554, 0.542279, 0.888342, 1.46501, 2.42603", \
            "0.0321602, 0.209517, 0.33556, 0.542286, 0.888342, 1.46497, 2.42604", \
            "0.0364939, 0.20797, 0.333613, 0.541439, 0.888333, 1.46499, 2.42602", \
            "0.0453611, 0.207385, 0.332247, 0.539601, 0.886512, 1.46491, 2.426", \
            "0.0603381, 0.210118, 0.333529, 0.539236, 0.885236, 1.46247, 2.42489", \
            "0.0850874, 0.221505, 0.341154, 0.544755, 0.887831, 1.46218, 2.4232" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201851, 0.110676, 0.173942, 0.27828, 0.453456, 0.745843, 1.23308", \
            "0.0409132, 0.142155, 0.205579, 0.3103, 0.48541, 0.776891, 1.263", \
            "0.0502344, 0.173395, 0.236744, 0.341459, 0.516684, 0.808505, 1.29449", \
            "0.057414, 0.232841, 0.299508, 0.404036, 0.579208, 0.87117, 1.35766", \
            "0.0512315, 0.315947, 0.410719, 0.529874, 0.704674, 0.996427, 1.48297", \
            "0.00150176, 0.413239, 0.556404, 0.731371, 0.951294, 1.24733, 1.73328", \
            "-0.169455, 0.491698, 0.715455, 0.983308, 1.31134, 1.71728, 2.23561" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137855, 0.142278, 0.226741, 0.366438, 0.600298, 0.989993, 1.63933", \
            "0.0285566, 0.142452, 0.226744, 0.366446, 0.600299, 0.989999, 1.63941", \
            "0.0413077, 0.150279, 0.227624, 0.366462, 0.600281, 0.989998, 1.63937", \
            "0.0634995, 0.183142, 0.245894, 0.370221, 0.600317, 0.989967, 1.63943", \
            "0.103327, 0.265055, 0.31747, 0.414711, 0.614382, 0.990048, 1.63936", \
            "0.179148, 0.399052, 0.473826, 0.567315, 0.720509, 1.03607, 1.64236", \
            "0.320391, 0.617795, 0.735073, 0.861918, 1.03259, 1.28343, 1.77592" \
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
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00650427, 0.00659223, 0.00657383, 0.00652359, 0.00658832, 0.00657167, 0.00658534", \
            "0.00639518, 0.0065601, 0.00659465, 0.00661703, 0.00660112, 0.00656643, 0.00658461", \
            "0.0063948, 0.00652929, 0.00657016, 0.00660586, 0.00662592, 0.00663558, 0.00660943", \
            "0.00652941, 0.00654014, 0.00656645, 0.00659785, 0.00662405, 0.00664309, 0.00665513", \
            "0.00715524, 0.00677709, 0.00672836, 0.00670102, 0.00669015, 0.00669073, 0.00667247", \
            "0.0089536, 0.00775998, 0.00749499, 0.00726649, 0.00708475, 0.00695366, 0.00685873", \
            "0.0129345, 0.0106799, 0.00995618, 0.00924593, 0.0085991, 0.00805049, 0.00762651" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000149121, -7.08646e-05, -6.43543e-05, -5.7113e-05, -4.74632e-05, -1.82946e-05, 2.08051e-05", \
            "-0.000281186, -0.000131635, -0.000105767, -8.53964e-05, -6.95318e-05, -5.57823e-05, -4.87971e-05", \
            "-0.000280837, -0.00015932, -0.000127926, -0.000101392, -8.01509e-05, -6.37922e-05, -5.005e-05", \
            "-0.000131515, -0.000141988, -0.00012274, -0.000101967, -8.21176e-05, -6.5169e-05, -5.15442e-05", \
            "0.000499395, 9.96187e-05, 4.64108e-05, 1.15049e-05, -8.50979e-06, -1.81908e-05, -2.15189e-05", \
            "0.00227364, 0.00106376, 0.000796897, 0.000568885, 0.00038688, 0.000251903, 0.00015783", \
            "0.00623292, 0.00391106, 0.00318518, 0.00248016, 0.00184529, 0.00131699, 0.000904546" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00277314, 0.00284775, 0.00284142, 0.00279655, 0.00285272, 0.00286967, 0.00288694", \
            "0.00269564, 0.00278907, 0.00280325, 0.00282035, 0.00275872, 0.00272763, 0.00282381", \
            "0.00287052, 0.00296286, 0.00298067, 0.0030011, 0.00299579, 0.00298857, 0.00295987", \
            "0.00334854, 0.00344247, 0.00345963, 0.00347853, 0.00349178, 0.00349866, 0.00352276", \
            "0.00448564, 0.00458762, 0.00460481, 0.00462062, 0.00463283, 0.00462346, 0.00464819", \
            "0.00699804, 0.00711826, 0.00713846, 0.00715824, 0.00717289, 0.00716737, 0.00718691", \
            "0.0123258, 0.0124778, 0.0125022, 0.0125248, 0.0125468, 0.01257, 0.0125887" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000359339, 0.000373647, 0.000328749, 0.000297086, 0.000356231, 0.000364563, 0.000372125", \
            "0.000305487, 0.000350404, 0.000355305, 0.000374519, 0.000391497, 0.000419643, 0.00046188", \
            "0.000506668, 0.000528485, 0.000535184, 0.000547135, 0.000561966, 0.000584604, 0.000628017", \
            "0.00104711, 0.00101626, 0.00101914, 0.00102594, 0.00102644, 0.00103568, 0.00109873", \
            "0.00231442, 0.00217905, 0.00217382, 0.00217239, 0.0021795, 0.00217071, 0.00220585", \
            "0.00505449, 0.00475278, 0.00473137, 0.0047196, 0.00471308, 0.00472083, 0.00470776", \
            "0.0106846, 0.0102037, 0.010153, 0.0101187, 0.0100975, 0.0100944, 0.0100864" \
          );
        }
      }
    }
  }
}
