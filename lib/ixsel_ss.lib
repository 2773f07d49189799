/* ixsel_ss.lib: written by ixsel char from ngspice runs on the extracted cells */
library (ixsel_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_max_transition : 2.5074;
  operating_conditions (ixsel_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ixsel_ss;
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
    cell_leakage_power : 903.158;
    leakage_power () {
      value : 293.43;
      when : "!D0&!D1&!S";
    }
    leakage_power () {
      value : 636.517;
      when : "!D0&!D1&S";
    }
    leakage_power () {
      value : 387.344;
      when : "!D0&D1&!S";
    }
    leakage_power () {
      value : 1581.7;
      when : "!D0&D1&S";
    }
    leakage_power () {
      value : 1238.62;
      when : "D0&!D1&!S";
    }
    leakage_power () {
      value : 730.434;
      when : "D0&!D1&S";
    }
    leakage_power () {
      value : 1007.07;
      when : "D0&D1&!S";
    }
    leakage_power () {
      value : 1350.15;
      when : "D0&D1&S";
    }
    pin (D0) {
      direction : input;
      capacitance : 0.00241562;
      rise_capacitance : 0.00241653;
      rise_capacitance_range (0.00213302, 0.00269244);
      fall_capacitance : 0.00241471;
      fall_capacitance_range (0.00213472, 0.0026881);
      max_transition : 2.5074;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00253024;
      rise_capacitance : 0.0025316;
      rise_capacitance_range (0.00224315, 0.00281236);
      fall_capacitance : 0.00252887;
      fall_capacitance_range (0.00224427, 0.00280681);
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00507508;
      rise_capacitance : 0.00507812;
      rise_capacitance_range (0.0038509, 0.006299);
      fall_capacitance : 0.00507204;
      fall_capacitance_range (0.00383674, 0.00630006);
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
            "0.0795946, 0.283831, 0.42476, 0.657477, 1.04683, 1.69689, 2.77977", \
            "0.10909, 0.314137, 0.45534, 0.688472, 1.07847, 1.72801, 2.81021", \
            "0.135092, 0.341143, 0.482447, 0.715675, 1.10579, 1.7556, 2.83827", \
            "0.174825, 0.39467, 0.536149, 0.769538, 1.1598, 1.80978, 2.89266", \
            "0.228786, 0.500142, 0.643293, 0.877059, 1.26759, 1.9178, 3.00094", \
            "0.295472, 0.667874, 0.843285, 1.0912, 1.48264, 2.13333, 3.2168", \
            "0.378424, 0.902384, 1.14006, 1.46017, 1.90611, 2.56381, 3.64825" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0723867, 0.350743, 0.544645, 0.865276, 1.40204, 2.29652, 3.78718", \
            "0.0729506, 0.350746, 0.544649, 0.865273, 1.40205, 2.29654, 3.78717", \
            "0.0805886, 0.350747, 0.544651, 0.865279, 1.40205, 2.29653, 3.78719", \
            "0.104053, 0.353551, 0.544652, 0.865279, 1.40205, 2.29654, 3.78718", \
            "0.149414, 0.385056, 0.559469, 0.867, 1.40206, 2.29654, 3.78717", \
            "0.227781, 0.49018, 0.643161, 0.916418, 1.41548, 2.29656, 3.78721", \
            "0.347988, 0.687511, 0.858423, 1.11575, 1.54888, 2.35142, 3.78993" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0679145, 0.221278, 0.32667, 0.500584, 0.791407, 1.27747, 2.08707", \
            "0.0980668, 0.252599, 0.358281, 0.532634, 0.824189, 1.30969, 2.11812", \
            "0.125423, 0.282599, 0.388454, 0.562942, 0.854638, 1.34036, 2.1494", \
            "0.168658, 0.342818, 0.449046, 0.623815, 0.915729, 1.40169, 2.21113", \
            "0.230522, 0.458878, 0.570214, 0.745663, 1.03802, 1.52431, 2.33408", \
            "0.313346, 0.641046, 0.787021, 0.986624, 1.28199, 1.76904, 2.57931", \
            "0.42597, 0.903652, 1.11189, 1.38361, 1.74873, 2.25739, 3.06918" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0556814, 0.256187, 0.395545, 0.625919, 1.01153, 1.65406, 2.72477", \
            "0.0566966, 0.256187, 0.395553, 0.625922, 1.01153, 1.65407, 2.72477", \
            "0.0647777, 0.256198, 0.395556, 0.625923, 1.01154, 1.65407, 2.72479", \
            "0.0873998, 0.261626, 0.395989, 0.62593, 1.01154, 1.65408, 2.7248", \
            "0.131423, 0.299558, 0.417792, 0.631503, 1.01156, 1.65407, 2.72481", \
            "0.207801, 0.407821, 0.514723, 0.695346, 1.03705, 1.6552, 2.72485", \
            "0.326472, 0.603687, 0.729421, 0.911986, 1.20002, 1.74006, 2.73974" \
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
            "0.0827941, 0.286765, 0.427659, 0.660343, 1.04968, 1.6997, 2.78261", \
            "0.111605, 0.316633, 0.457837, 0.690968, 1.08096, 1.73054, 2.81269", \
            "0.137144, 0.343452, 0.484795, 0.718049, 1.10818, 1.758, 2.84066", \
            "0.176553, 0.396704, 0.538304, 0.771777, 1.16209, 1.81211, 2.89502", \
            "0.230298, 0.501742, 0.645113, 0.87907, 1.26974, 1.92004, 3.00323", \
            "0.296703, 0.669139, 0.844691, 1.0928, 1.48452, 2.13539, 3.21898", \
            "0.379286, 0.903368, 1.14114, 1.4614, 1.90755, 2.56554, 3.65022" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0733748, 0.352461, 0.546452, 0.867143, 1.40395, 2.29846, 3.78913", \
            "0.0738885, 0.352464, 0.546456, 0.867148, 1.40396, 2.29847, 3.78912", \
            "0.0811161, 0.352465, 0.546458, 0.867148, 1.40395, 2.29846, 3.78914", \
            "0.103887, 0.355176, 0.546459, 0.867155, 1.40397, 2.29848, 3.78914", \
            "0.148602, 0.386305, 0.561054, 0.868825, 1.40396, 2.29848, 3.78913", \
            "0.226759, 0.490806, 0.644199, 0.917946, 1.41728, 2.2985, 3.78915", \
            "0.347114, 0.687759, 0.858999, 1.11667, 1.55029, 2.35315, 3.79187" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642201, 0.217294, 0.322685, 0.496619, 0.787463, 1.27353, 2.08313", \
            "0.0957972, 0.2496, 0.35522, 0.529533, 0.82106, 1.30652, 2.11489", \
            "0.124028, 0.280008, 0.385724, 0.560123, 0.851762, 1.33746, 2.14648", \
            "0.167922, 0.340788, 0.446702, 0.621266, 0.913046, 1.39892, 2.20831", \
            "0.230204, 0.457664, 0.568553, 0.743553, 1.03562, 1.52172, 2.33139", \
            "0.313316, 0.64046, 0.786107, 0.985283, 1.28012, 1.76679, 2.57682", \
            "0.426123, 0.90345, 1.11151, 1.38294, 1.74764, 2.25577, 3.06708" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525569, 0.2527, 0.39203, 0.622378, 1.00798, 1.65051, 2.72123", \
            "0.0538709, 0.252706, 0.392033, 0.622386, 1.00798, 1.65051, 2.72123", \
            "0.0628237, 0.252703, 0.392036, 0.622384, 1.00797, 1.6505, 2.72125", \
            "0.0865436, 0.258296, 0.392467, 0.622396, 1.00798, 1.65052, 2.72123", \
            "0.131389, 0.296953, 0.414646, 0.628028, 1.00799, 1.65053, 2.72124", \
            "0.208144, 0.406245, 0.512533, 0.692441, 1.03365, 1.65164, 2.72129", \
            "0.326994, 0.602784, 0.728085, 0.910068, 1.19742, 1.73686, 2.73625" \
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
            "0.110077, 0.305827, 0.445123, 0.676663, 1.06542, 1.71456, 2.79763", \
            "0.143215, 0.34289, 0.482127, 0.7134, 1.10165, 1.74954, 2.83014", \
            "0.169999, 0.371988, 0.51158, 0.743059, 1.13163, 1.78009, 2.86067", \
            "0.211952, 0.414478, 0.554565, 0.786287, 1.17488, 1.8235, 2.90485", \
            "0.27246, 0.475074, 0.614804, 0.846913, 1.23565, 1.88418, 2.96603", \
            "0.355, 0.559883, 0.700062, 0.931331, 1.31929, 1.96784, 3.0495", \
            "0.462963, 0.678079, 0.818206, 1.05018, 1.43854, 2.08488, 3.16637" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0734095, 0.352462, 0.546451, 0.867146, 1.40395, 2.29846, 3.78912", \
            "0.0734448, 0.35246, 0.546452, 0.867143, 1.40396, 2.29847, 3.78914", \
            "0.0732232, 0.352468, 0.546455, 0.867145, 1.40396, 2.29848, 3.78914", \
            "0.0714878, 0.351754, 0.546462, 0.867156, 1.40397, 2.29848, 3.78914", \
            "0.077106, 0.348262, 0.543095, 0.865554, 1.40397, 2.29848, 3.78915", \
            "0.0933727, 0.348518, 0.540695, 0.862081, 1.40011, 2.29725, 3.78914", \
            "0.124274, 0.356378, 0.545469, 0.8632, 1.39799, 2.29324, 3.78577" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101312, 0.249525, 0.354041, 0.527345, 0.817787, 1.30381, 2.11411", \
            "0.135921, 0.285358, 0.389763, 0.563047, 0.853715, 1.33841, 2.14581", \
            "0.164152, 0.314969, 0.419422, 0.592704, 0.88348, 1.36845, 2.1766", \
            "0.205972, 0.357845, 0.462358, 0.635572, 0.926244, 1.41141, 2.22057", \
            "0.262483, 0.416715, 0.520684, 0.693639, 0.984039, 1.46891, 2.2779", \
            "0.334364, 0.493313, 0.597972, 0.77091, 1.05994, 1.54426, 2.35278", \
            "0.421044, 0.593444, 0.698151, 0.871348, 1.1614, 1.64501, 2.45159" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0564912, 0.256191, 0.395547, 0.625917, 1.01152, 1.65406, 2.72479", \
            "0.0565554, 0.256197, 0.395551, 0.625917, 1.01152, 1.65407, 2.72479", \
            "0.0572944, 0.256207, 0.39555, 0.625928, 1.01154, 1.65406, 2.72478", \
            "0.0582361, 0.255483, 0.395675, 0.625932, 1.01154, 1.65406, 2.72481", \
            "0.0655939, 0.254166, 0.39343, 0.624281, 1.01133, 1.65409, 2.7248", \
            "0.0822868, 0.257255, 0.393848, 0.6231, 1.00882, 1.65219, 2.72484", \
            "0.111995, 0.269719, 0.401071, 0.626958, 1.0098, 1.65118, 2.72199" \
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
            "0.0483032, 0.253619, 0.394853, 0.627811, 1.01773, 1.66761, 2.75048", \
            "0.0766789, 0.282141, 0.424035, 0.657633, 1.04788, 1.69749, 2.77941", \
            "0.0978839, 0.311212, 0.453273, 0.687104, 1.07762, 1.7276, 2.81008", \
            "0.126916, 0.371016, 0.512853, 0.746707, 1.13739, 1.78766, 2.87061", \
            "0.164055, 0.491391, 0.63455, 0.867652, 1.25798, 1.9082, 2.99136", \
            "0.209702, 0.66971, 0.863299, 1.11308, 1.50164, 2.15066, 3.23322", \
            "0.263248, 0.900918, 1.17841, 1.53375, 1.99253, 2.64073, 3.72026" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0548302, 0.350627, 0.544646, 0.865276, 1.40205, 2.29654, 3.78717", \
            "0.0601658, 0.350544, 0.544648, 0.865275, 1.40204, 2.29654, 3.78717", \
            "0.0798126, 0.350336, 0.54465, 0.865284, 1.40205, 2.29653, 3.78719", \
            "0.110543, 0.361927, 0.544713, 0.86528, 1.40205, 2.29653, 3.78719", \
            "0.1596, 0.4242, 0.576453, 0.869106, 1.40205, 2.29655, 3.7872", \
            "0.236292, 0.587433, 0.712404, 0.950114, 1.4221, 2.29655, 3.78722", \
            "0.361046, 0.848075, 1.02039, 1.24221, 1.61964, 2.37146, 3.78828" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399878, 0.193211, 0.298786, 0.472856, 0.763956, 1.24937, 2.05922", \
            "0.0698436, 0.22439, 0.330447, 0.505041, 0.796699, 1.28216, 2.09048", \
            "0.0912887, 0.255687, 0.361843, 0.536579, 0.82843, 1.3142, 2.12312", \
            "0.121473, 0.319626, 0.425528, 0.600212, 0.892126, 1.37807, 2.18743", \
            "0.16191, 0.44071, 0.555182, 0.728988, 1.02043, 1.50621, 2.31565", \
            "0.214421, 0.614307, 0.778713, 0.987664, 1.2794, 1.76373, 2.57238", \
            "0.281001, 0.848358, 1.08808, 1.39167, 1.77923, 2.28425, 3.08922" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382391, 0.252634, 0.39203, 0.622382, 1.00797, 1.65051, 2.72125", \
            "0.0456076, 0.252569, 0.392034, 0.622387, 1.00798, 1.65051, 2.72125", \
            "0.0637045, 0.252891, 0.392032, 0.62239, 1.00799, 1.65052, 2.72125", \
            "0.0935161, 0.270374, 0.395028, 0.622397, 1.00798, 1.65051, 2.72125", \
            "0.141656, 0.339992, 0.437708, 0.634821, 1.008, 1.65053, 2.72127", \
            "0.218204, 0.497447, 0.588603, 0.736403, 1.04992, 1.6523, 2.72128", \
            "0.342464, 0.742976, 0.881097, 1.04311, 1.28585, 1.77645, 2.74154" \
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
            "0.00511457, 0.00384114, 0.00229784, -0.000522083, -0.00546954, -0.0137685, -0.0278066", \
            "0.00503869, 0.00404294, 0.00261776, -9.17567e-05, -0.00494214, -0.0132673, -0.0273139", \
            "0.00501473, 0.00422636, 0.00291448, 0.00030942, -0.00445466, -0.0127108, -0.0266838", \
            "0.00500645, 0.00451059, 0.00342081, 0.00103929, -0.00353602, -0.0116491, -0.0255355", \
            "0.00508307, 0.00485605, 0.0041428, 0.0022221, -0.00192095, -0.00969484, -0.0233376", \
            "0.00550379, 0.00522937, 0.00493037, 0.00377951, 0.000573693, -0.00635122, -0.0193435", \
            "0.00684355, 0.00602403, 0.00580143, 0.00533372, 0.0036041, -0.00144908, -0.0127143" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00243859, 0.00246279, 0.00246281, 0.00245038, 0.0024452, 0.00245348, 0.00247142", \
            "0.00234751, 0.00243485, 0.00244862, 0.00245952, 0.0024704, 0.00247604, 0.00247243", \
            "0.00231645, 0.00241498, 0.00243429, 0.00244942, 0.00246207, 0.00247348, 0.0024751", \
            "0.00231132, 0.00239479, 0.00241801, 0.00243797, 0.00245424, 0.00246583, 0.00247809", \
            "0.00241588, 0.00241705, 0.0024292, 0.00244327, 0.0024568, 0.00246855, 0.00247955", \
            "0.00288304, 0.00263277, 0.00258779, 0.00255423, 0.00253138, 0.00251792, 0.00251032", \
            "0.00425761, 0.00346112, 0.00325202, 0.0030616, 0.00290057, 0.0027751, 0.00268352" \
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
            "0.00676637, 0.00541893, 0.00384899, 0.00100758, -0.00395579, -0.012264, -0.0263036", \
            "0.00669235, 0.0056368, 0.00418157, 0.00144592, -0.00342322, -0.0117601, -0.0258128", \
            "0.00667218, 0.00583727, 0.00449429, 0.0018606, -0.00292512, -0.0111971, -0.0251763", \
            "0.00666697, 0.00614651, 0.00502689, 0.00261304, -0.00198998, -0.0101221, -0.0240205", \
            "0.0067396, 0.00651845, 0.00578403, 0.00383128, -0.000344813, -0.00814685, -0.0218075", \
            "0.00714872, 0.00690346, 0.00660161, 0.00543136, 0.00219227, -0.00476666, -0.0177875", \
            "0.00847723, 0.00769242, 0.00747887, 0.00701342, 0.00526949, 0.000184323, -0.0111157" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000688562, 0.000723131, 0.00073371, 0.000738778, 0.000743112, 0.000760197, 0.000784052", \
            "0.000592449, 0.000683202, 0.000698955, 0.000711983, 0.000722995, 0.000732784, 0.000739763", \
            "0.000558446, 0.000661511, 0.000683011, 0.000700953, 0.000716459, 0.000727691, 0.00073845", \
            "0.00055122, 0.000638815, 0.000664214, 0.000686938, 0.000706002, 0.000720606, 0.000733993", \
            "0.000656402, 0.000658928, 0.000672651, 0.00068916, 0.00070581, 0.000720666, 0.000733244", \
            "0.00112404, 0.000873399, 0.000829202, 0.000797167, 0.000776889, 0.000766617, 0.000762193", \
            "0.00249715, 0.0017009, 0.0014922, 0.00130256, 0.00114302, 0.00101996, 0.000931585" \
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
            "0.0054001, 0.00332357, 0.00162015, -0.00131092, -0.00629333, -0.0146685, -0.0287148", \
            "0.00511907, 0.00349094, 0.00183642, -0.00106812, -0.00607288, -0.0144769, -0.0285632", \
            "0.00502162, 0.00378719, 0.00224277, -0.000574087, -0.00550114, -0.0138787, -0.0279458", \
            "0.00502492, 0.00438457, 0.00313052, 0.000569388, -0.00416376, -0.0123944, -0.0264021", \
            "0.00526653, 0.00522493, 0.00454843, 0.00266379, -0.00145021, -0.00920359, -0.0228259", \
            "0.00607549, 0.00625659, 0.00616169, 0.00540533, 0.00278373, -0.0035111, -0.01596", \
            "0.00814339, 0.00822273, 0.00828347, 0.00825962, 0.0075395, 0.00423079, -0.004955" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00934402, 0.00891183, 0.00881878, 0.00873395, 0.00865751, 0.00853539, 0.00844223", \
            "0.00920348, 0.00887652, 0.0087791, 0.00868978, 0.00859309, 0.00846783, 0.00830273", \
            "0.00915051, 0.0089493, 0.00885894, 0.00877966, 0.00872559, 0.00871492, 0.00869664", \
            "0.0091682, 0.00911662, 0.0090395, 0.00895326, 0.00887496, 0.00881624, 0.00879232", \
            "0.00940355, 0.00949163, 0.00945102, 0.00938057, 0.00929747, 0.00922227, 0.00916391", \
            "0.0101786, 0.010333, 0.0103428, 0.0103151, 0.0102506, 0.0101687, 0.0100953", \
            "0.0121265, 0.0122525, 0.0122989, 0.0123223, 0.0123066, 0.0122495, 0.0121696" \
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
            "0.00789459, 0.00708029, 0.00564987, 0.00290957, -0.00191439, -0.0102656, -0.0242952", \
            "0.00755381, 0.00701379, 0.00574336, 0.00315974, -0.00162227, -0.00993811, -0.0240634", \
            "0.00758669, 0.00712379, 0.00597205, 0.00351738, -0.00111931, -0.00925796, -0.0232027", \
            "0.0078354, 0.0074235, 0.00645643, 0.00420792, -0.000252459, -0.00827814, -0.0221394", \
            "0.00855163, 0.00810559, 0.00741493, 0.00555259, 0.00148245, -0.00622916, -0.0198242", \
            "0.0102803, 0.00955044, 0.009144, 0.00789022, 0.00460242, -0.00237469, -0.0153943", \
            "0.0141707, 0.0127426, 0.0123715, 0.011693, 0.00964904, 0.00424561, -0.00732309" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000690129, 0.000917447, 0.000935828, 0.0009305, 0.000913587, 0.000913031, 0.000938351", \
            "0.00030401, 0.000656536, 0.000713675, 0.000756816, 0.000792027, 0.000821291, 0.000850314", \
            "0.000317525, 0.000610985, 0.000681176, 0.000738486, 0.000785479, 0.000829478, 0.000882033", \
            "0.000565873, 0.000691696, 0.000760625, 0.000824881, 0.000877633, 0.000922165, 0.000969132", \
            "0.00131167, 0.00113086, 0.0011537, 0.00119485, 0.00124098, 0.00128268, 0.00131194", \
            "0.00310568, 0.00244807, 0.00234383, 0.00228119, 0.00225555, 0.0022544, 0.00226227", \
            "0.00709039, 0.00571771, 0.00538014, 0.00507765, 0.00483395, 0.00465926, 0.00454602" \
          );
        }
      }
    }
  }
  cell (TINV_X1) {
    area : 9.072;
    cell_leakage_power : 672.501;
    leakage_power () {
      value : 608.168;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 599.774;
      when : "!A&EN";
    }
    leakage_power () {
      value : 376.621;
      when : "A&!EN";
    }
    leakage_power () {
      value : 1105.44;
      when : "A&EN";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00259424;
      rise_capacitance : 0.00259693;
      rise_capacitance_range (0.00232308, 0.00287078);
      fall_capacitance : 0.00259156;
      fall_capacitance_range (0.00231752, 0.00286559);
      max_transition : 2.5074;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.00437092;
      rise_capacitance : 0.0044265;
      rise_capacitance_range (0.00404011, 0.0048129);
      fall_capacitance : 0.00431533;
      fall_capacitance_range (0.00418301, 0.00444765);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      capacitance : 0.0018397;
      rise_capacitance : 0.00183969;
      rise_capacitance_range (0.00183965, 0.00183973);
      fall_capacitance : 0.00183971;
      fall_capacitance_range (0.0018397, 0.00183971);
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
            "0.0630509, 0.267497, 0.40839, 0.641069, 1.03041, 1.68042, 2.76332", \
            "0.0917717, 0.297292, 0.438498, 0.671623, 1.06161, 1.71117, 2.79334", \
            "0.114769, 0.32415, 0.465485, 0.698724, 1.08884, 1.73865, 2.8213", \
            "0.147757, 0.377496, 0.519061, 0.752499, 1.14279, 1.79278, 2.87567", \
            "0.189522, 0.481577, 0.625993, 0.859889, 1.2505, 1.90075, 2.98391", \
            "0.2382, 0.643533, 0.823005, 1.07375, 1.4654, 2.11619, 3.19972", \
            "0.298677, 0.868313, 1.11276, 1.438, 1.8876, 2.54649, 3.63107" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0470558, 0.326477, 0.520495, 0.841199, 1.37803, 2.27253, 3.76321", \
            "0.0489606, 0.326477, 0.520498, 0.841201, 1.37802, 2.27255, 3.76322", \
            "0.0586333, 0.326485, 0.520496, 0.841204, 1.37803, 2.27254, 3.7632", \
            "0.0797895, 0.330233, 0.520501, 0.841207, 1.37803, 2.27255, 3.7632", \
            "0.120466, 0.36417, 0.537024, 0.84339, 1.37804, 2.27256, 3.76322", \
            "0.189688, 0.470076, 0.623673, 0.894932, 1.39243, 2.27258, 3.76324", \
            "0.293428, 0.663721, 0.837576, 1.09671, 1.52836, 2.32902, 3.76624" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0496525, 0.203173, 0.308553, 0.482473, 0.773304, 1.25935, 2.06895", \
            "0.080994, 0.235449, 0.341068, 0.515371, 0.806884, 1.29234, 2.10069", \
            "0.105847, 0.265845, 0.371566, 0.545959, 0.837588, 1.32327, 2.13228", \
            "0.142863, 0.326598, 0.432538, 0.6071, 0.898871, 1.38474, 2.19412", \
            "0.192904, 0.441462, 0.55433, 0.729381, 1.02145, 1.50755, 2.3172", \
            "0.258104, 0.618394, 0.768189, 0.970302, 1.26594, 1.75261, 2.56262", \
            "0.348305, 0.871359, 1.08636, 1.36308, 1.7315, 2.24157, 3.05289" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0342844, 0.234607, 0.373965, 0.60433, 0.989943, 1.63247, 2.70319", \
            "0.0372378, 0.234608, 0.373964, 0.604338, 0.989938, 1.63248, 2.70319", \
            "0.0477287, 0.234611, 0.373968, 0.604342, 0.98995, 1.63248, 2.70321", \
            "0.0694865, 0.241588, 0.374718, 0.604346, 0.989946, 1.63248, 2.70319", \
            "0.110022, 0.283054, 0.398855, 0.610839, 0.989951, 1.6325, 2.70321", \
            "0.177935, 0.392204, 0.499474, 0.677683, 1.0171, 1.63381, 2.70325", \
            "0.280446, 0.585446, 0.71341, 0.896806, 1.18376, 1.72098, 2.71887" \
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
            "0.061296, 0.265094, 0.405959, 0.638778, 1.02837, 1.67818, 2.76119", \
            "0.0942748, 0.29809, 0.439058, 0.671966, 1.0616, 1.71055, 2.79175", \
            "0.118231, 0.321729, 0.462711, 0.695714, 1.08571, 1.7354, 2.81696", \
            "0.15265, 0.355959, 0.496884, 0.729849, 1.11984, 1.76972, 2.85239", \
            "0.198758, 0.404492, 0.544709, 0.777523, 1.16744, 1.81731, 2.90037", \
            "0.25758, 0.471373, 0.61207, 0.84468, 1.23363, 1.88338, 2.96643", \
            "0.330423, 0.566554, 0.707661, 0.940568, 1.33022, 1.97895, 3.06143" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0486276, 0.326475, 0.520494, 0.841199, 1.37802, 2.27254, 3.76319", \
            "0.0486257, 0.32648, 0.520497, 0.841202, 1.37802, 2.27255, 3.76319", \
            "0.0480044, 0.326482, 0.5205, 0.841207, 1.37802, 2.27255, 3.76322", \
            "0.0515948, 0.324597, 0.520162, 0.84121, 1.37802, 2.27253, 3.76319", \
            "0.0614755, 0.322739, 0.517309, 0.83917, 1.37803, 2.27256, 3.76323", \
            "0.0799376, 0.323171, 0.516237, 0.837251, 1.37477, 2.27109, 3.76325", \
            "0.110453, 0.33076, 0.520298, 0.838686, 1.37378, 2.26864, 3.7605" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289625, 0.180219, 0.285605, 0.459541, 0.750502, 1.23603, 2.04564", \
            "0.0572735, 0.212372, 0.317868, 0.492056, 0.783435, 1.26871, 2.0769", \
            "0.0740034, 0.244346, 0.349777, 0.52395, 0.815394, 1.30089, 2.10964", \
            "0.0936505, 0.30889, 0.414036, 0.588041, 0.87942, 1.36499, 2.17408", \
            "0.108378, 0.427062, 0.543619, 0.716948, 1.00791, 1.49328, 2.30241", \
            "0.0955161, 0.58757, 0.759302, 0.972913, 1.26584, 1.7502, 2.5588", \
            "-0.00562564, 0.773999, 1.0385, 1.35873, 1.75681, 2.26696, 3.07317" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232525, 0.234601, 0.373961, 0.604332, 0.989943, 1.63246, 2.70319", \
            "0.0356519, 0.234591, 0.373969, 0.604331, 0.989946, 1.63247, 2.7032", \
            "0.0508178, 0.235178, 0.373973, 0.604338, 0.989944, 1.63246, 2.70321", \
            "0.0776948, 0.252799, 0.377115, 0.60435, 0.989937, 1.63249, 2.70321", \
            "0.124258, 0.324071, 0.420142, 0.617103, 0.989952, 1.6325, 2.70322", \
            "0.206815, 0.487055, 0.574442, 0.721011, 1.033, 1.63445, 2.70325", \
            "0.364375, 0.752348, 0.883777, 1.03993, 1.27696, 1.76204, 2.72435" \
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
            "0.0133352, 0.0133352, 0.0133352, 0.0133352, 0.0133352, 0.0133352, 0.0133352", \
            "0.00989616, 0.00989616, 0.00989616, 0.00989616, 0.00989616, 0.00989616, 0.00989616", \
            "0.00638764, 0.00638764, 0.00638764, 0.00638764, 0.00638764, 0.00638764, 0.00638764", \
            "0.00102514, 0.00102514, 0.00102514, 0.00102514, 0.00102514, 0.00102514, 0.00102514", \
            "-0.00805434, -0.00805434, -0.00805434, -0.00805434, -0.00805434, -0.00805434, -0.00805434", \
            "-0.0241017, -0.0241017, -0.0241017, -0.0241017, -0.0241017, -0.0241017, -0.0241017", \
            "-0.0528504, -0.0528504, -0.0528504, -0.0528504, -0.0528504, -0.0528504, -0.0528504" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141073, 0.0141073, 0.0141073, 0.0141073, 0.0141073, 0.0141073, 0.0141073", \
            "0.0612617, 0.0612617, 0.0612617, 0.0612617, 0.0612617, 0.0612617, 0.0612617", \
            "0.111101, 0.111101, 0.111101, 0.111101, 0.111101, 0.111101, 0.111101", \
            "0.21442, 0.21442, 0.21442, 0.21442, 0.21442, 0.21442, 0.21442", \
            "0.424354, 0.424354, 0.424354, 0.424354, 0.424354, 0.424354, 0.424354", \
            "0.846704, 0.846704, 0.846704, 0.846704, 0.846704, 0.846704, 0.846704", \
            "1.69519, 1.69519, 1.69519, 1.69519, 1.69519, 1.69519, 1.69519" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0153512, -0.0153512, -0.0153512, -0.0153512, -0.0153512, -0.0153512, -0.0153512", \
            "0.0916083, 0.0916083, 0.0916083, 0.0916083, 0.0916083, 0.0916083, 0.0916083", \
            "0.110462, 0.110462, 0.110462, 0.110462, 0.110462, 0.110462, 0.110462", \
            "0.149586, 0.149586, 0.149586, 0.149586, 0.149586, 0.149586, 0.149586", \
            "0.198903, 0.198903, 0.198903, 0.198903, 0.198903, 0.198903, 0.198903", \
            "0.246713, 0.246713, 0.246713, 0.246713, 0.246713, 0.246713, 0.246713", \
            "0.254298, 0.254298, 0.254298, 0.254298, 0.254298, 0.254298, 0.254298" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000132283, 0.000132283, 0.000132283, 0.000132283, 0.000132283, 0.000132283, 0.000132283", \
            "0.172008, 0.172008, 0.172008, 0.172008, 0.172008, 0.172008, 0.172008", \
            "0.255257, 0.255257, 0.255257, 0.255257, 0.255257, 0.255257, 0.255257", \
            "0.0859745, 0.0859745, 0.0859745, 0.0859745, 0.0859745, 0.0859745, 0.0859745", \
            "0.141123, 0.141123, 0.141123, 0.141123, 0.141123, 0.141123, 0.141123", \
            "0.213871, 0.213871, 0.213871, 0.213871, 0.213871, 0.213871, 0.213871", \
            "0.285533, 0.285533, 0.285533, 0.285533, 0.285533, 0.285533, 0.285533" \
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
            "0.00505044, 0.00428134, 0.00293901, 0.00028504, -0.00453929, -0.0127518, -0.0267308", \
            "0.0049618, 0.00440944, 0.00319619, 0.000670151, -0.00404048, -0.0122693, -0.0262517", \
            "0.00494034, 0.00452424, 0.00343028, 0.00102382, -0.00358518, -0.011734, -0.0256322", \
            "0.00493699, 0.00469937, 0.00382451, 0.00166164, -0.00273262, -0.0107125, -0.0245107", \
            "0.00503215, 0.00491611, 0.00437881, 0.00268612, -0.00123868, -0.00884384, -0.0223667", \
            "0.00551254, 0.00521037, 0.00499342, 0.0040231, 0.00105257, -0.00565124, -0.0184754", \
            "0.00695025, 0.00601142, 0.00578985, 0.00538433, 0.00382488, -0.000991631, -0.0120295" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.86101e-05, 7.11882e-05, 8.1786e-05, 8.7214e-05, 9.1587e-05, 0.000108674, 0.000132625", \
            "-7.79527e-05, 3.2555e-05, 4.90887e-05, 6.24778e-05, 7.36678e-05, 8.33553e-05, 9.0675e-05", \
            "-0.000107619, 1.03857e-05, 3.2984e-05, 5.14282e-05, 6.71372e-05, 7.84785e-05, 8.9225e-05", \
            "-0.000103855, -1.21588e-05, 1.41461e-05, 3.73887e-05, 5.66772e-05, 7.13275e-05, 8.48372e-05", \
            "2.89832e-05, 1.1286e-05, 2.41449e-05, 4.02562e-05, 5.67424e-05, 7.15159e-05, 8.41165e-05", \
            "0.000564603, 0.000237933, 0.000187438, 0.00015171, 0.000129422, 0.000118178, 0.000113371", \
            "0.00204066, 0.00109686, 0.000869726, 0.000668033, 0.000501285, 0.000374336, 0.00028408" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00234471, 0.00157955, 0.000254598, -0.0023687, -0.00717058, -0.0153964, -0.0293572", \
            "0.00217293, 0.00156169, 0.000335741, -0.00219609, -0.0069184, -0.0151481, -0.0290995", \
            "0.00220685, 0.00174609, 0.000647594, -0.00175607, -0.00635532, -0.0145182, -0.0284224", \
            "0.00235643, 0.00214327, 0.0013221, -0.000761873, -0.00507434, -0.0129924, -0.0267478", \
            "0.00275516, 0.00277685, 0.00239419, 0.000984733, -0.00259425, -0.00987795, -0.0231759", \
            "0.00369587, 0.00380642, 0.00376379, 0.0032657, 0.00114777, -0.00453577, -0.0164303", \
            "0.0057801, 0.00591939, 0.00594812, 0.00592989, 0.00539854, 0.00258085, -0.00591947" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000553832, 0.000586735, 0.000584199, 0.000558629, 0.000492849, 0.000519912, 0.00052885", \
            "0.000390035, 0.000435332, 0.000442523, 0.000451718, 0.000465898, 0.000496651, 0.000518484", \
            "0.000431159, 0.000467542, 0.000473621, 0.00047984, 0.000484443, 0.000491384, 0.000538776", \
            "0.000608914, 0.000624763, 0.000630026, 0.000635839, 0.00064342, 0.000645356, 0.000671354", \
            "0.0010764, 0.00104745, 0.00104999, 0.00105421, 0.00105999, 0.00106809, 0.00106497", \
            "0.00214833, 0.00203673, 0.00203169, 0.00203135, 0.00203408, 0.00203812, 0.00204854", \
            "0.00444625, 0.00420804, 0.00418863, 0.00417748, 0.00417325, 0.0041747, 0.0041758" \
          );
        }
      }
    }
  }
}
