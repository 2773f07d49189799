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
      capacitance : 0.0024159;
      rise_capacitance : 0.00241682;
      rise_capacitance_range (0.00213312, 0.00269294);
      fall_capacitance : 0.00241497;
      fall_capacitance_range (0.0021348, 0.00268857);
      max_transition : 2.5074;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00253051;
      rise_capacitance : 0.00253188;
      rise_capacitance_range (0.00224324, 0.00281284);
      fall_capacitance : 0.00252915;
      fall_capacitance_range (0.00224433, 0.00280731);
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00507478;
      rise_capacitance : 0.00507782;
      rise_capacitance_range (0.00385016, 0.00629899);
      fall_capacitance : 0.00507174;
      fall_capacitance_range (0.003836, 0.00630009);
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
            "0.0795937, 0.283764, 0.424602, 0.657169, 1.04686, 1.69665, 2.77973", \
            "0.10909, 0.314132, 0.45533, 0.688437, 1.07832, 1.72771, 2.80892", \
            "0.135092, 0.341142, 0.482442, 0.715655, 1.10573, 1.75541, 2.83782", \
            "0.174824, 0.394668, 0.536146, 0.769529, 1.15977, 1.80968, 2.89238", \
            "0.228785, 0.500141, 0.643293, 0.877055, 1.26758, 1.91776, 3.00081", \
            "0.295466, 0.667867, 0.843286, 1.09121, 1.48264, 2.13331, 3.21674", \
            "0.378432, 0.902367, 1.14006, 1.46016, 1.90611, 2.56381, 3.64822" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0723871, 0.350748, 0.544648, 0.865285, 1.40205, 2.29655, 3.78723", \
            "0.0729523, 0.350751, 0.544653, 0.865291, 1.40206, 2.29656, 3.78724", \
            "0.0805932, 0.350751, 0.544654, 0.865295, 1.40206, 2.29657, 3.78724", \
            "0.104055, 0.353554, 0.544652, 0.865297, 1.40208, 2.29657, 3.78723", \
            "0.149415, 0.385081, 0.559487, 0.867026, 1.40208, 2.29656, 3.78722", \
            "0.227783, 0.490161, 0.643208, 0.916467, 1.41551, 2.29661, 3.78723", \
            "0.348058, 0.687597, 0.858465, 1.11576, 1.54898, 2.35146, 3.79" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0679136, 0.221207, 0.326493, 0.500239, 0.791259, 1.27738, 2.08704", \
            "0.0980669, 0.252593, 0.358264, 0.532587, 0.824027, 1.3092, 2.11712", \
            "0.125423, 0.282596, 0.388443, 0.562914, 0.854545, 1.34011, 2.14864", \
            "0.168659, 0.342816, 0.449041, 0.623802, 0.915685, 1.40156, 2.21074", \
            "0.230523, 0.458877, 0.570215, 0.745657, 1.038, 1.52425, 2.3339", \
            "0.313333, 0.641039, 0.787014, 0.986617, 1.28198, 1.76901, 2.57923", \
            "0.425953, 0.903636, 1.11189, 1.38361, 1.74873, 2.25739, 3.06914" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05568, 0.256196, 0.395562, 0.625941, 1.01155, 1.65409, 2.72486", \
            "0.0566943, 0.256194, 0.395563, 0.625943, 1.01155, 1.65411, 2.72485", \
            "0.0647771, 0.256205, 0.39557, 0.625945, 1.01157, 1.6541, 2.72485", \
            "0.0874013, 0.261639, 0.396, 0.625947, 1.01157, 1.65413, 2.72488", \
            "0.131451, 0.299578, 0.417816, 0.631543, 1.01158, 1.65413, 2.7249", \
            "0.207818, 0.407856, 0.514774, 0.695406, 1.03711, 1.65526, 2.72485", \
            "0.326487, 0.603692, 0.729495, 0.911988, 1.20015, 1.74021, 2.73991" \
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
            "0.0827934, 0.286693, 0.427493, 0.660028, 1.04971, 1.69948, 2.78254", \
            "0.111605, 0.31663, 0.457827, 0.690933, 1.08082, 1.73021, 2.81144", \
            "0.137145, 0.34345, 0.484787, 0.71803, 1.10812, 1.75781, 2.84022", \
            "0.176555, 0.396705, 0.538301, 0.771765, 1.16206, 1.81201, 2.89473", \
            "0.2303, 0.501742, 0.645112, 0.879069, 1.26973, 1.92, 3.0031", \
            "0.296702, 0.669135, 0.844689, 1.09281, 1.48451, 2.13537, 3.21893", \
            "0.379282, 0.903356, 1.14115, 1.46139, 1.90755, 2.56554, 3.6502" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0733755, 0.352466, 0.546459, 0.867157, 1.40396, 2.29847, 3.78919", \
            "0.0738926, 0.352469, 0.546464, 0.867157, 1.40397, 2.2985, 3.78918", \
            "0.081112, 0.352465, 0.546467, 0.86716, 1.40398, 2.29849, 3.78919", \
            "0.103893, 0.355199, 0.546472, 0.867161, 1.40397, 2.29851, 3.78919", \
            "0.148617, 0.386316, 0.561065, 0.868851, 1.40398, 2.29851, 3.78919", \
            "0.226743, 0.490822, 0.644255, 0.918002, 1.41732, 2.29854, 3.7892", \
            "0.347153, 0.68786, 0.859046, 1.1167, 1.55038, 2.35318, 3.79192" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642193, 0.217233, 0.322527, 0.496302, 0.787322, 1.27341, 2.0831", \
            "0.095797, 0.249594, 0.355203, 0.529485, 0.820884, 1.30601, 2.11387", \
            "0.124028, 0.280004, 0.385713, 0.560093, 0.85167, 1.3372, 2.1457", \
            "0.16792, 0.340787, 0.446697, 0.621249, 0.913, 1.39879, 2.20793", \
            "0.230208, 0.457661, 0.56855, 0.743547, 1.0356, 1.52167, 2.33121", \
            "0.313303, 0.640456, 0.786101, 0.985277, 1.28011, 1.76676, 2.57674", \
            "0.426104, 0.903433, 1.11151, 1.38293, 1.74764, 2.25576, 3.06704" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525572, 0.252706, 0.392038, 0.622398, 1.00801, 1.65054, 2.7213", \
            "0.0538722, 0.252714, 0.392042, 0.6224, 1.00802, 1.65056, 2.72127", \
            "0.0628297, 0.252714, 0.39205, 0.622406, 1.008, 1.65054, 2.72132", \
            "0.0865504, 0.258306, 0.392487, 0.622415, 1.008, 1.65056, 2.72133", \
            "0.131412, 0.296982, 0.414654, 0.62805, 1.00804, 1.65054, 2.72134", \
            "0.208158, 0.406281, 0.512589, 0.692497, 1.03376, 1.65173, 2.72133", \
            "0.327012, 0.602801, 0.728138, 0.910098, 1.19753, 1.73697, 2.73641" \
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
            "0.110076, 0.305758, 0.444983, 0.676492, 1.06539, 1.71488, 2.79703", \
            "0.143215, 0.342858, 0.482053, 0.713217, 1.10116, 1.74828, 2.82712", \
            "0.17, 0.371993, 0.511586, 0.743052, 1.13151, 1.77941, 2.8594", \
            "0.211953, 0.414486, 0.554577, 0.786309, 1.17491, 1.82351, 2.90394", \
            "0.272462, 0.475084, 0.61482, 0.846942, 1.2357, 1.88425, 2.96596", \
            "0.355001, 0.55989, 0.700078, 0.931366, 1.31935, 1.96794, 3.04968", \
            "0.462914, 0.678101, 0.818224, 1.05024, 1.43861, 2.085, 3.1666" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073409, 0.352464, 0.546461, 0.867158, 1.40398, 2.29848, 3.78915", \
            "0.0734453, 0.35247, 0.546458, 0.867161, 1.40397, 2.29851, 3.78916", \
            "0.0732243, 0.352465, 0.546466, 0.86716, 1.40398, 2.29849, 3.7892", \
            "0.0714931, 0.351761, 0.546468, 0.867165, 1.40398, 2.29849, 3.7892", \
            "0.0770949, 0.348269, 0.543088, 0.865571, 1.404, 2.29852, 3.78921", \
            "0.0933709, 0.348527, 0.540718, 0.862105, 1.40015, 2.29731, 3.78924", \
            "0.124523, 0.35649, 0.545502, 0.863225, 1.398, 2.29329, 3.78584" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10131, 0.249451, 0.353881, 0.527049, 0.817765, 1.30431, 2.11361", \
            "0.135921, 0.285343, 0.389728, 0.562951, 0.853442, 1.33774, 2.14437", \
            "0.164153, 0.314975, 0.41943, 0.592701, 0.883372, 1.3681, 2.17531", \
            "0.205972, 0.357854, 0.462376, 0.635603, 0.926298, 1.41149, 2.22051", \
            "0.262482, 0.416725, 0.520701, 0.693672, 0.984102, 1.46902, 2.27807", \
            "0.334361, 0.493325, 0.597992, 0.770946, 1.06001, 1.54439, 2.35301", \
            "0.421083, 0.593458, 0.698171, 0.871396, 1.16148, 1.64514, 2.45184" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0564922, 0.256198, 0.395554, 0.62594, 1.01154, 1.65411, 2.72486", \
            "0.0565587, 0.256204, 0.395565, 0.625938, 1.01156, 1.65409, 2.72486", \
            "0.0573031, 0.256211, 0.395564, 0.625935, 1.01156, 1.65412, 2.72487", \
            "0.0582333, 0.255482, 0.39568, 0.625956, 1.01156, 1.65409, 2.72485", \
            "0.0655788, 0.254185, 0.393445, 0.6243, 1.01136, 1.65414, 2.72487", \
            "0.0823226, 0.257236, 0.3939, 0.623138, 1.00886, 1.65229, 2.72491", \
            "0.112197, 0.26979, 0.401035, 0.627, 1.00978, 1.65127, 2.7221" \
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
            "0.0483065, 0.253554, 0.394715, 0.627561, 1.01765, 1.66765, 2.75066", \
            "0.0766792, 0.282128, 0.424002, 0.657547, 1.04765, 1.69691, 2.77927", \
            "0.097884, 0.311205, 0.453255, 0.687057, 1.07749, 1.72726, 2.80918", \
            "0.126916, 0.371012, 0.512844, 0.746682, 1.13733, 1.78748, 2.87012", \
            "0.164054, 0.491392, 0.634547, 0.867641, 1.25795, 1.90811, 2.99111", \
            "0.209704, 0.669706, 0.863296, 1.11308, 1.50163, 2.15061, 3.23309", \
            "0.26325, 0.900896, 1.17839, 1.53374, 1.99254, 2.64071, 3.7202" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0548324, 0.350637, 0.544648, 0.865286, 1.40207, 2.29657, 3.78723", \
            "0.0601619, 0.35055, 0.544649, 0.865293, 1.40207, 2.29655, 3.7872", \
            "0.0798148, 0.350334, 0.544658, 0.865289, 1.40206, 2.29656, 3.78722", \
            "0.110552, 0.361936, 0.54473, 0.865297, 1.40206, 2.29657, 3.78725", \
            "0.159597, 0.424201, 0.576484, 0.869136, 1.40208, 2.29659, 3.78723", \
            "0.236312, 0.58743, 0.712425, 0.950168, 1.42215, 2.2966, 3.78728", \
            "0.361089, 0.848089, 1.02048, 1.24225, 1.61966, 2.37155, 3.78836" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399879, 0.193134, 0.298624, 0.472555, 0.763696, 1.24947, 2.0588", \
            "0.069844, 0.224375, 0.330411, 0.50495, 0.796457, 1.28154, 2.08906", \
            "0.0912892, 0.255679, 0.361823, 0.53653, 0.828291, 1.31383, 2.12216", \
            "0.121472, 0.319621, 0.42552, 0.600185, 0.892056, 1.37789, 2.18691", \
            "0.161913, 0.440703, 0.555177, 0.728975, 1.0204, 1.50611, 2.31539", \
            "0.214421, 0.614305, 0.778703, 0.987644, 1.27938, 1.76368, 2.57225", \
            "0.281, 0.848332, 1.08808, 1.39164, 1.77921, 2.28422, 3.08917" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382377, 0.252648, 0.392041, 0.62239, 1.008, 1.65052, 2.72132", \
            "0.0456098, 0.252583, 0.392039, 0.622403, 1.00802, 1.65056, 2.72126", \
            "0.0637102, 0.252905, 0.392047, 0.622401, 1.00801, 1.65056, 2.72127", \
            "0.0935129, 0.270399, 0.395041, 0.622416, 1.00803, 1.65056, 2.72131", \
            "0.141667, 0.339992, 0.437727, 0.634859, 1.00804, 1.65058, 2.72131", \
            "0.21819, 0.497444, 0.588613, 0.736462, 1.05001, 1.65237, 2.72136", \
            "0.342505, 0.743, 0.881106, 1.04317, 1.28581, 1.77658, 2.74168" \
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
            "0.00516497, 0.00519431, 0.00518132, 0.00515152, 0.00516411, 0.00516629, 0.00517063", \
            "0.00508598, 0.00518504, 0.00520273, 0.00521477, 0.00520685, 0.00518284, 0.00506351", \
            "0.00506045, 0.00516398, 0.00518844, 0.00520847, 0.00521889, 0.00520312, 0.00518244", \
            "0.00505384, 0.00513966, 0.00516711, 0.00519328, 0.00521459, 0.00522089, 0.00520397", \
            "0.00513821, 0.00514836, 0.00516508, 0.00518646, 0.00520887, 0.00522573, 0.00523288", \
            "0.00557192, 0.00532899, 0.00529113, 0.00526741, 0.00525803, 0.00525711, 0.00525776", \
            "0.00692827, 0.00609746, 0.00589565, 0.00571793, 0.00557315, 0.00546764, 0.00539705" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00246837, 0.00249639, 0.00249147, 0.00247739, 0.00248088, 0.00249703, 0.00252128", \
            "0.00237781, 0.00246825, 0.00248414, 0.00249873, 0.00251254, 0.0025381, 0.00250276", \
            "0.00234705, 0.00244793, 0.00246944, 0.00248666, 0.00250268, 0.00251602, 0.00254188", \
            "0.00234369, 0.0024268, 0.00245191, 0.00247415, 0.00249291, 0.00250855, 0.00252121", \
            "0.00245303, 0.00244863, 0.00246133, 0.00247729, 0.00249298, 0.00250718, 0.00251823", \
            "0.002928, 0.0026665, 0.00261983, 0.00258628, 0.00256465, 0.00255352, 0.0025496", \
            "0.00431267, 0.00350071, 0.00328778, 0.00309388, 0.00293173, 0.00280743, 0.0027186" \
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
            "0.00685262, 0.00690741, 0.00690343, 0.00687986, 0.00689946, 0.00690838, 0.00692056", \
            "0.00677201, 0.0068916, 0.00691537, 0.00693282, 0.00693232, 0.00691389, 0.00680152", \
            "0.00674844, 0.00687056, 0.00690086, 0.00692735, 0.006943, 0.00693412, 0.00692256", \
            "0.00674423, 0.00684684, 0.00687985, 0.00691185, 0.00693958, 0.00695269, 0.00694184", \
            "0.00682785, 0.00685605, 0.00687808, 0.00690523, 0.00693334, 0.00695806, 0.00697133", \
            "0.00725702, 0.00703588, 0.00700387, 0.00698605, 0.0069818, 0.00698781, 0.00699586", \
            "0.00861151, 0.00780124, 0.00760603, 0.00743531, 0.00729718, 0.00719834, 0.00713521" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00071564, 0.000757434, 0.000763401, 0.000771987, 0.000775855, 0.000801494, 0.000830174", \
            "0.000620527, 0.000714372, 0.000731075, 0.000745202, 0.000756918, 0.000767223, 0.000774711", \
            "0.0005873, 0.000692612, 0.000715028, 0.000734028, 0.000749554, 0.000762061, 0.000772658", \
            "0.000582469, 0.000669813, 0.000696117, 0.000719474, 0.000739565, 0.000755681, 0.000768618", \
            "0.000692755, 0.000690143, 0.000703968, 0.000721116, 0.000738674, 0.000754392, 0.0007676", \
            "0.00116835, 0.000907076, 0.000861123, 0.000828555, 0.000808789, 0.000799094, 0.000795623", \
            "0.00255157, 0.00174045, 0.00152795, 0.00133536, 0.00117435, 0.00105131, 0.000963797" \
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
            "0.00551268, 0.00502482, 0.00492476, 0.00485943, 0.00483097, 0.00483061, 0.00485669", \
            "0.00521747, 0.00498185, 0.00487284, 0.00476115, 0.00464481, 0.00453773, 0.00437834", \
            "0.0051105, 0.00503247, 0.00494905, 0.00485893, 0.00478028, 0.00468423, 0.00458708", \
            "0.00510711, 0.00516794, 0.00512035, 0.00504739, 0.00497139, 0.00491453, 0.00481601", \
            "0.00536273, 0.00551607, 0.00551312, 0.0054773, 0.00541405, 0.00534618, 0.00528659", \
            "0.00620106, 0.00636503, 0.00640282, 0.00641295, 0.00638738, 0.00633388, 0.00626784", \
            "0.00830797, 0.00834085, 0.00839261, 0.00844101, 0.0084641, 0.00844893, 0.00839946" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00937964, 0.00893936, 0.00884814, 0.00874133, 0.00864537, 0.00844865, 0.00842541", \
            "0.00923936, 0.00891076, 0.0088089, 0.00871007, 0.00859015, 0.00840788, 0.00818544", \
            "0.00918564, 0.00898504, 0.0088973, 0.00882443, 0.00878811, 0.00878793, 0.00869515", \
            "0.00920275, 0.00914931, 0.00907326, 0.00898937, 0.00891562, 0.00886675, 0.00880395", \
            "0.00944468, 0.0095219, 0.00948145, 0.00941292, 0.00933267, 0.00926083, 0.0091911", \
            "0.0102318, 0.0103672, 0.0103735, 0.010344, 0.0102808, 0.0102034, 0.010126", \
            "0.0121956, 0.0122962, 0.0123362, 0.0123545, 0.0123355, 0.012278, 0.0121996" \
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
            "0.00793614, 0.00818029, 0.00816916, 0.00809998, 0.00812019, 0.00809992, 0.00806561", \
            "0.00759545, 0.00793509, 0.00798652, 0.00800601, 0.00795889, 0.00785251, 0.0078969", \
            "0.00762858, 0.0078944, 0.0079733, 0.00804488, 0.00811258, 0.00812036, 0.008051", \
            "0.00787624, 0.00796441, 0.00803356, 0.00810412, 0.008165, 0.00821117, 0.00825065", \
            "0.00858929, 0.00838542, 0.00839981, 0.00844007, 0.00849285, 0.00854041, 0.0085546", \
            "0.010314, 0.00965075, 0.00954035, 0.00947065, 0.00944494, 0.00944967, 0.00946133", \
            "0.0142013, 0.0127943, 0.0124659, 0.0121683, 0.0119245, 0.0117547, 0.0116528" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000714857, 0.000945874, 0.000956102, 0.00093966, 0.00090923, 0.000947663, 0.000995598", \
            "0.000330192, 0.000686641, 0.000744912, 0.000791375, 0.000826833, 0.000839368, 0.000822252", \
            "0.000344389, 0.000641125, 0.000712786, 0.000771042, 0.000827782, 0.000874827, 0.000919559", \
            "0.000592644, 0.00072191, 0.000792112, 0.000857116, 0.00091464, 0.00096384, 0.000985204", \
            "0.0013371, 0.00116135, 0.00118479, 0.00122695, 0.00127485, 0.00131433, 0.00134026", \
            "0.00312903, 0.00247786, 0.00237484, 0.00231283, 0.00228802, 0.00228945, 0.00229589", \
            "0.00711179, 0.0057449, 0.00540956, 0.0051087, 0.00486569, 0.00469135, 0.00457589" \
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
      capacitance : 0.0025945;
      rise_capacitance : 0.00259719;
      rise_capacitance_range (0.00232315, 0.00287124);
      fall_capacitance : 0.00259181;
      fall_capacitance_range (0.00231758, 0.00286604);
      max_transition : 2.5074;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.00437079;
      rise_capacitance : 0.00442627;
      rise_capacitance_range (0.00403967, 0.00481287);
      fall_capacitance : 0.00431532;
      fall_capacitance_range (0.00418299, 0.00444765);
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0630502, 0.267425, 0.408224, 0.640756, 1.03043, 1.6802, 2.76326", \
            "0.091772, 0.297289, 0.438487, 0.671589, 1.06147, 1.71084, 2.79207", \
            "0.114769, 0.324149, 0.465479, 0.698703, 1.08878, 1.73845, 2.82084", \
            "0.147752, 0.377495, 0.519058, 0.752488, 1.14275, 1.79268, 2.87539", \
            "0.18952, 0.481576, 0.625993, 0.859886, 1.25048, 1.90071, 2.98378", \
            "0.238189, 0.643525, 0.823007, 1.07375, 1.4654, 2.11618, 3.19967", \
            "0.298671, 0.868329, 1.11276, 1.43799, 1.8876, 2.54648, 3.63106" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0470521, 0.326483, 0.520495, 0.841204, 1.37804, 2.27257, 3.76327", \
            "0.0489674, 0.326487, 0.520501, 0.841218, 1.37805, 2.27257, 3.76326", \
            "0.0586252, 0.32649, 0.52051, 0.841221, 1.37805, 2.27256, 3.76327", \
            "0.0797927, 0.330251, 0.52051, 0.841226, 1.37805, 2.27257, 3.76327", \
            "0.12045, 0.364174, 0.537057, 0.843419, 1.37806, 2.27259, 3.76327", \
            "0.189657, 0.470083, 0.623707, 0.894997, 1.39248, 2.27261, 3.76329", \
            "0.293441, 0.663685, 0.837587, 1.09673, 1.52838, 2.3291, 3.76622" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0496511, 0.203112, 0.308395, 0.482155, 0.773158, 1.25923, 2.06891", \
            "0.080994, 0.235442, 0.341051, 0.515322, 0.806708, 1.29182, 2.09966", \
            "0.105848, 0.265841, 0.371556, 0.54593, 0.837495, 1.32301, 2.1315", \
            "0.142855, 0.326597, 0.432533, 0.607086, 0.898827, 1.3846, 2.19373", \
            "0.192906, 0.441461, 0.554328, 0.729375, 1.02143, 1.50749, 2.31702", \
            "0.258098, 0.618383, 0.768183, 0.970299, 1.26592, 1.75259, 2.56255", \
            "0.348253, 0.871351, 1.08635, 1.36308, 1.73148, 2.24156, 3.05286" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0342864, 0.234612, 0.373977, 0.604353, 0.989972, 1.63252, 2.70327", \
            "0.0372384, 0.234619, 0.373979, 0.604354, 0.989975, 1.63251, 2.70327", \
            "0.0477362, 0.234618, 0.373983, 0.604354, 0.989971, 1.63252, 2.70323", \
            "0.0694792, 0.241594, 0.374755, 0.60435, 0.989981, 1.6325, 2.70328", \
            "0.110008, 0.283067, 0.398882, 0.610887, 0.989979, 1.63252, 2.7033", \
            "0.177934, 0.392257, 0.499514, 0.677741, 1.01714, 1.6339, 2.70332", \
            "0.280398, 0.585498, 0.713453, 0.89684, 1.18381, 1.72109, 2.71894" \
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
            "0.0612949, 0.265034, 0.405849, 0.638546, 1.02833, 1.6782, 2.76121", \
            "0.094275, 0.298082, 0.439027, 0.671835, 1.0612, 1.70939, 2.79038", \
            "0.118232, 0.321736, 0.462723, 0.695732, 1.08569, 1.73462, 2.81539", \
            "0.152649, 0.355968, 0.496897, 0.729873, 1.11988, 1.76971, 2.85125", \
            "0.198758, 0.404502, 0.544725, 0.777557, 1.1675, 1.8174, 2.89968", \
            "0.257566, 0.471381, 0.612092, 0.844712, 1.2337, 1.8835, 2.96651", \
            "0.330353, 0.566573, 0.707693, 0.940615, 1.3303, 1.9791, 3.06168" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0486238, 0.326478, 0.520504, 0.841212, 1.37803, 2.27258, 3.76326", \
            "0.0486076, 0.326487, 0.520504, 0.841218, 1.37805, 2.27256, 3.76326", \
            "0.0480034, 0.326485, 0.520498, 0.841218, 1.37805, 2.27256, 3.76324", \
            "0.051637, 0.3246, 0.520171, 0.841227, 1.37806, 2.27258, 3.76328", \
            "0.0614659, 0.322746, 0.517315, 0.839185, 1.37804, 2.27258, 3.76328", \
            "0.0799802, 0.323193, 0.516261, 0.837271, 1.37479, 2.27114, 3.76329", \
            "0.110524, 0.330824, 0.520319, 0.838721, 1.37381, 2.26869, 3.76056" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289596, 0.180139, 0.285437, 0.459168, 0.750187, 1.23603, 2.04565", \
            "0.0572738, 0.212356, 0.317829, 0.491959, 0.783185, 1.26807, 2.07546", \
            "0.0740018, 0.244337, 0.349755, 0.523898, 0.815253, 1.30051, 2.1087", \
            "0.0936474, 0.308885, 0.414025, 0.588012, 0.879347, 1.36479, 2.17357", \
            "0.108376, 0.427055, 0.543616, 0.716937, 1.00787, 1.49318, 2.30214", \
            "0.0955263, 0.587554, 0.759305, 0.972903, 1.26581, 1.75015, 2.55865", \
            "-0.00563078, 0.773983, 1.0385, 1.35872, 1.7568, 2.26694, 3.0731" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232438, 0.23461, 0.373971, 0.604352, 0.98997, 1.63251, 2.70324", \
            "0.0356414, 0.234599, 0.373972, 0.604353, 0.989973, 1.63251, 2.70324", \
            "0.050818, 0.235193, 0.373987, 0.604351, 0.989979, 1.63253, 2.70325", \
            "0.0776935, 0.252825, 0.377134, 0.604373, 0.98998, 1.63251, 2.70324", \
            "0.124259, 0.324121, 0.420152, 0.617141, 0.98997, 1.63254, 2.70328", \
            "0.206813, 0.487061, 0.574492, 0.721008, 1.03301, 1.63453, 2.70329", \
            "0.364376, 0.752362, 0.883804, 1.03997, 1.27708, 1.76215, 2.72456" \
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
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00511492, 0.00517778, 0.00517263, 0.00514712, 0.00516601, 0.00517542, 0.00518626", \
            "0.0050271, 0.00516091, 0.00518505, 0.00520259, 0.00520149, 0.00518192, 0.00506865", \
            "0.0050064, 0.00513894, 0.00517012, 0.00519668, 0.00521167, 0.00520316, 0.00518961", \
            "0.00500828, 0.00511467, 0.00514861, 0.00518105, 0.0052082, 0.00522087, 0.00521023", \
            "0.00511663, 0.00512684, 0.0051481, 0.00517489, 0.00520298, 0.00522717, 0.00523949", \
            "0.00561829, 0.00531897, 0.0052809, 0.00525942, 0.00525358, 0.00525813, 0.00526583", \
            "0.00708277, 0.00611764, 0.0059039, 0.00572099, 0.00557453, 0.00547199, 0.00540621" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "5.22782e-05, 0.000101781, 0.000107797, 0.00011647, 0.000119982, 0.000145574, 0.000173755", \
            "-5.32021e-05, 6.04608e-05, 7.76356e-05, 9.17285e-05, 0.000103401, 0.00011379, 0.000121058", \
            "-8.18149e-05, 3.843e-05, 6.16351e-05, 8.07229e-05, 9.61223e-05, 0.000108503, 0.000119188", \
            "-7.53602e-05, 1.60636e-05, 4.30536e-05, 6.65403e-05, 8.64055e-05, 0.000102247, 0.000115019", \
            "6.26635e-05, 4.00445e-05, 5.28813e-05, 6.9337e-05, 8.62655e-05, 0.00010142, 0.00011424", \
            "0.000606269, 0.000269326, 0.000217117, 0.000180735, 0.000158623, 0.000147456, 0.000143096", \
            "0.00209229, 0.00113408, 0.000903271, 0.000698709, 0.000530447, 0.000403194, 0.000313293" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00240863, 0.00246773, 0.0024706, 0.00246217, 0.00248912, 0.00250818, 0.00252854", \
            "0.00223885, 0.00231732, 0.00232701, 0.00232585, 0.00228762, 0.00227426, 0.00223417", \
            "0.0022732, 0.00235129, 0.0023665, 0.00238364, 0.00238677, 0.00238223, 0.00231682", \
            "0.00242973, 0.00250768, 0.00252255, 0.00253743, 0.00255223, 0.00254714, 0.00255998", \
            "0.00284641, 0.00292766, 0.00294113, 0.00295575, 0.002971, 0.00298738, 0.00297202", \
            "0.00381599, 0.00390153, 0.00391785, 0.00393213, 0.00394736, 0.00396094, 0.00398141", \
            "0.00593777, 0.00603337, 0.00605147, 0.0060693, 0.00608563, 0.00610127, 0.00612342" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000575861, 0.000609422, 0.000597944, 0.00054997, 0.000551797, 0.000551415, 0.000559136", \
            "0.000413477, 0.000462654, 0.000472241, 0.000484843, 0.000504022, 0.000524526, 0.000547005", \
            "0.000455063, 0.000494682, 0.000501456, 0.00051055, 0.000518776, 0.000536884, 0.000588112", \
            "0.000632614, 0.000652282, 0.000658401, 0.000664582, 0.000668335, 0.000693956, 0.000694079", \
            "0.00109887, 0.00107532, 0.00107819, 0.00108315, 0.0010895, 0.00109962, 0.00110942", \
            "0.00216904, 0.00206368, 0.00205994, 0.00206006, 0.00206408, 0.00206864, 0.00208732", \
            "0.00446526, 0.00423221, 0.00421503, 0.00420555, 0.0042021, 0.00420467, 0.00420655" \
          );
        }
      }
    }
  }
}
