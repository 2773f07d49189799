/* Liberty case of the kit cells compared with release 1, laid out as the kit's slow Liberty */
library (kit_slow) {
  revision : "$Revision: 0.0.1 $";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_leakage_power : 2488.02;
    pin (X) {
      direction : "output";
      function : "((A0*!S)+(A1*S))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10771, 0.23498, 0.32172, 0.46176, 0.68671, 1.03507, 1.54195", \
            "0.13267, 0.25994, 0.34668, 0.48672, 0.71167, 1.06003, 1.56691", \
            "0.15744, 0.28471, 0.37145, 0.51149, 0.73644, 1.08480, 1.59168", \
            "0.20716, 0.33444, 0.42118, 0.56122, 0.78616, 1.13453, 1.64141", \
            "0.30681, 0.43409, 0.52083, 0.66087, 0.88581, 1.23418, 1.74106", \
            "0.50592, 0.63319, 0.71993, 0.85997, 1.08492, 1.43328, 1.94016", \
            "0.90412, 1.03140, 1.11814, 1.25818, 1.48312, 1.83149, 2.33837" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05808, 0.30633, 0.47638, 0.75248, 1.20049, 1.90736, 2.97488", \
            "0.12048, 0.36873, 0.53878, 0.81488, 1.26289, 1.96976, 3.03728", \
            "0.18240, 0.43065, 0.60070, 0.87680, 1.32481, 2.03168, 3.09920", \
            "0.30672, 0.55497, 0.72502, 1.00112, 1.44913, 2.15600, 3.22352", \
            "0.55584, 0.80409, 0.97414, 1.25024, 1.69825, 2.40512, 3.47264", \
            "1.05360, 1.30185, 1.47190, 1.74800, 2.19601, 2.90288, 3.97040", \
            "2.04912, 2.29737, 2.46742, 2.74352, 3.19153, 3.89840, 4.96592" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12334, 0.22912, 0.30088, 0.41615, 0.59962, 0.87887, 1.27055", \
            "0.15080, 0.25657, 0.32834, 0.44361, 0.62708, 0.90632, 1.29800", \
            "0.17804, 0.28382, 0.35558, 0.47085, 0.65432, 0.93357, 1.32525", \
            "0.23275, 0.33852, 0.41028, 0.52555, 0.70902, 0.98827, 1.37995", \
            "0.34236, 0.44813, 0.51989, 0.63516, 0.81864, 1.09788, 1.48956", \
            "0.56137, 0.66714, 0.73891, 0.85418, 1.03765, 1.31690, 1.70858", \
            "0.99940, 1.10517, 1.17694, 1.29221, 1.47568, 1.75492, 2.14660" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05648, 0.26889, 0.41398, 0.64880, 1.02769, 1.61936, 2.49488", \
            "0.11888, 0.33129, 0.47638, 0.71120, 1.09009, 1.68176, 2.55728", \
            "0.18080, 0.39321, 0.53830, 0.77312, 1.15201, 1.74368, 2.61920", \
            "0.30512, 0.51753, 0.66262, 0.89744, 1.27633, 1.86800, 2.74352", \
            "0.55424, 0.76665, 0.91174, 1.14656, 1.52545, 2.11712, 2.99264", \
            "1.05200, 1.26441, 1.40950, 1.64432, 2.02321, 2.61488, 3.49040", \
            "2.04752, 2.25993, 2.40502, 2.63984, 3.01873, 3.61040, 4.48592" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11091, 0.23818, 0.32492, 0.46496, 0.68991, 1.03827, 1.54515", \
            "0.13587, 0.26314, 0.34988, 0.48992, 0.71487, 1.06323, 1.57011", \
            "0.16064, 0.28791, 0.37465, 0.51469, 0.73964, 1.08800, 1.59488", \
            "0.21036, 0.33764, 0.42438, 0.56442, 0.78936, 1.13773, 1.64461", \
            "0.31001, 0.43729, 0.52403, 0.66407, 0.88901, 1.23738, 1.74426", \
            "0.50912, 0.63639, 0.72313, 0.86317, 1.08812, 1.43648, 1.94336", \
            "0.90732, 1.03460, 1.12134, 1.26138, 1.48632, 1.83469, 2.34157" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05808, 0.30633, 0.47638, 0.75248, 1.20049, 1.90736, 2.97488", \
            "0.12048, 0.36873, 0.53878, 0.81488, 1.26289, 1.96976, 3.03728", \
            "0.18240, 0.43065, 0.60070, 0.87680, 1.32481, 2.03168, 3.09920", \
            "0.30672, 0.55497, 0.72502, 1.00112, 1.44913, 2.15600, 3.22352", \
            "0.55584, 0.80409, 0.97414, 1.25024, 1.69825, 2.40512, 3.47264", \
            "1.05360, 1.30185, 1.47190, 1.74800, 2.19601, 2.90288, 3.97040", \
            "2.04912, 2.29737, 2.46742, 2.74352, 3.19153, 3.89840, 4.96592" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12190, 0.23126, 0.30552, 0.42492, 0.61530, 0.90607, 1.31695", \
            "0.14936, 0.25872, 0.33298, 0.45237, 0.64276, 0.93352, 1.34440", \
            "0.17660, 0.28596, 0.36022, 0.47962, 0.67000, 0.96077, 1.37165", \
            "0.23131, 0.34066, 0.41492, 0.53432, 0.72470, 1.01547, 1.42635", \
            "0.34092, 0.45027, 0.52453, 0.64393, 0.83432, 1.12508, 1.53596", \
            "0.55993, 0.66929, 0.74355, 0.86295, 1.05333, 1.34410, 1.75498", \
            "0.99796, 1.10732, 1.18158, 1.30098, 1.49136, 1.78212, 2.19300" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05648, 0.26889, 0.41398, 0.64880, 1.02769, 1.61936, 2.49488", \
            "0.11888, 0.33129, 0.47638, 0.71120, 1.09009, 1.68176, 2.55728", \
            "0.18080, 0.39321, 0.53830, 0.77312, 1.15201, 1.74368, 2.61920", \
            "0.30512, 0.51753, 0.66262, 0.89744, 1.27633, 1.86800, 2.74352", \
            "0.55424, 0.76665, 0.91174, 1.14656, 1.52545, 2.11712, 2.99264", \
            "1.05200, 1.26441, 1.40950, 1.64432, 2.02321, 2.61488, 3.49040", \
            "2.04752, 2.25993, 2.40502, 2.63984, 3.01873, 3.61040, 4.48592" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A0 * A1)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14120, 0.26847, 0.35521, 0.49525, 0.72020, 1.06856, 1.57544", \
            "0.17240, 0.29967, 0.38641, 0.52645, 0.75140, 1.09976, 1.60664", \
            "0.20336, 0.33063, 0.41737, 0.55741, 0.78236, 1.13072, 1.63760", \
            "0.26552, 0.39279, 0.47953, 0.61957, 0.84452, 1.19288, 1.69976", \
            "0.39008, 0.51735, 0.60409, 0.74413, 0.96908, 1.31744, 1.82432", \
            "0.63896, 0.76623, 0.85297, 0.99301, 1.21796, 1.56632, 2.07320", \
            "1.13672, 1.26399, 1.35073, 1.49077, 1.71572, 2.06408, 2.57096" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05808, 0.30633, 0.47638, 0.75248, 1.20049, 1.90736, 2.97488", \
            "0.12048, 0.36873, 0.53878, 0.81488, 1.26289, 1.96976, 3.03728", \
            "0.18240, 0.43065, 0.60070, 0.87680, 1.32481, 2.03168, 3.09920", \
            "0.30672, 0.55497, 0.72502, 1.00112, 1.44913, 2.15600, 3.22352", \
            "0.55584, 0.80409, 0.97414, 1.25024, 1.69825, 2.40512, 3.47264", \
            "1.05360, 1.30185, 1.47190, 1.74800, 2.19601, 2.90288, 3.97040", \
            "2.04912, 2.29737, 2.46742, 2.74352, 3.19153, 3.89840, 4.96592" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14794, 0.25371, 0.32548, 0.44075, 0.62422, 0.90346, 1.29514", \
            "0.17789, 0.28366, 0.35543, 0.47070, 0.65417, 0.93341, 1.32509", \
            "0.20761, 0.31338, 0.38515, 0.50042, 0.68389, 0.96314, 1.35482", \
            "0.26729, 0.37306, 0.44482, 0.56009, 0.74356, 1.02281, 1.41449", \
            "0.38686, 0.49264, 0.56440, 0.67967, 0.86314, 1.14239, 1.53407", \
            "0.62579, 0.73156, 0.80332, 0.91860, 1.10207, 1.38131, 1.77299", \
            "1.10364, 1.20941, 1.28117, 1.39644, 1.57992, 1.85916, 2.25084" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05648, 0.26889, 0.41398, 0.64880, 1.02769, 1.61936, 2.49488", \
            "0.11888, 0.33129, 0.47638, 0.71120, 1.09009, 1.68176, 2.55728", \
            "0.18080, 0.39321, 0.53830, 0.77312, 1.15201, 1.74368, 2.61920", \
            "0.30512, 0.51753, 0.66262, 0.89744, 1.27633, 1.86800, 2.74352", \
            "0.55424, 0.76665, 0.91174, 1.14656, 1.52545, 2.11712, 2.99264", \
            "1.05200, 1.26441, 1.40950, 1.64432, 2.02321, 2.61488, 3.49040", \
            "2.04752, 2.25993, 2.40502, 2.63984, 3.01873, 3.61040, 4.48592" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14280, 0.27007, 0.35681, 0.49685, 0.72180, 1.07016, 1.57704", \
            "0.17400, 0.30127, 0.38801, 0.52805, 0.75300, 1.10136, 1.60824", \
            "0.20496, 0.33223, 0.41897, 0.55901, 0.78396, 1.13232, 1.63920", \
            "0.26712, 0.39439, 0.48113, 0.62117, 0.84612, 1.19448, 1.70136", \
            "0.39168, 0.51895, 0.60569, 0.74573, 0.97068, 1.31904, 1.82592", \
            "0.64056, 0.76783, 0.85457, 0.99461, 1.21956, 1.56792, 2.07480", \
            "1.13832, 1.26559, 1.35233, 1.49237, 1.71732, 2.06568, 2.57256" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05808, 0.30633, 0.47638, 0.75248, 1.20049, 1.90736, 2.97488", \
            "0.12048, 0.36873, 0.53878, 0.81488, 1.26289, 1.96976, 3.03728", \
            "0.18240, 0.43065, 0.60070, 0.87680, 1.32481, 2.03168, 3.09920", \
            "0.30672, 0.55497, 0.72502, 1.00112, 1.44913, 2.15600, 3.22352", \
            "0.55584, 0.80409, 0.97414, 1.25024, 1.69825, 2.40512, 3.47264", \
            "1.05360, 1.30185, 1.47190, 1.74800, 2.19601, 2.90288, 3.97040", \
            "2.04912, 2.29737, 2.46742, 2.74352, 3.19153, 3.89840, 4.96592" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14954, 0.25531, 0.32708, 0.44235, 0.62582, 0.90506, 1.29674", \
            "0.17949, 0.28526, 0.35703, 0.47230, 0.65577, 0.93501, 1.32669", \
            "0.20921, 0.31498, 0.38675, 0.50202, 0.68549, 0.96474, 1.35642", \
            "0.26889, 0.37466, 0.44642, 0.56169, 0.74516, 1.02441, 1.41609", \
            "0.38846, 0.49424, 0.56600, 0.68127, 0.86474, 1.14399, 1.53567", \
            "0.62739, 0.73316, 0.80492, 0.92020, 1.10367, 1.38291, 1.77459", \
            "1.10524, 1.21101, 1.28277, 1.39804, 1.58152, 1.86076, 2.25244" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05648, 0.26889, 0.41398, 0.64880, 1.02769, 1.61936, 2.49488", \
            "0.11888, 0.33129, 0.47638, 0.71120, 1.09009, 1.68176, 2.55728", \
            "0.18080, 0.39321, 0.53830, 0.77312, 1.15201, 1.74368, 2.61920", \
            "0.30512, 0.51753, 0.66262, 0.89744, 1.27633, 1.86800, 2.74352", \
            "0.55424, 0.76665, 0.91174, 1.14656, 1.52545, 2.11712, 2.99264", \
            "1.05200, 1.26441, 1.40950, 1.64432, 2.02321, 2.61488, 3.49040", \
            "2.04752, 2.25993, 2.40502, 2.63984, 3.01873, 3.61040, 4.48592" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A0 * !A1)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14616, 0.27702, 0.36625, 0.51042, 0.74228, 1.10216, 1.62824", \
            "0.17736, 0.30822, 0.39745, 0.54162, 0.77348, 1.13336, 1.65944", \
            "0.20832, 0.33918, 0.42841, 0.57258, 0.80444, 1.16432, 1.69040", \
            "0.27048, 0.40134, 0.49057, 0.63474, 0.86660, 1.22648, 1.75256", \
            "0.39504, 0.52590, 0.61513, 0.75930, 0.99116, 1.35104, 1.87712", \
            "0.64392, 0.77478, 0.86401, 1.00818, 1.24004, 1.59992, 2.12600", \
            "1.14168, 1.27254, 1.36177, 1.50594, 1.73780, 2.09768, 2.62376" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05808, 0.30633, 0.47638, 0.75248, 1.20049, 1.90736, 2.97488", \
            "0.12048, 0.36873, 0.53878, 0.81488, 1.26289, 1.96976, 3.03728", \
            "0.18240, 0.43065, 0.60070, 0.87680, 1.32481, 2.03168, 3.09920", \
            "0.30672, 0.55497, 0.72502, 1.00112, 1.44913, 2.15600, 3.22352", \
            "0.55584, 0.80409, 0.97414, 1.25024, 1.69825, 2.40512, 3.47264", \
            "1.05360, 1.30185, 1.47190, 1.74800, 2.19601, 2.90288, 3.97040", \
            "2.04912, 2.29737, 2.46742, 2.74352, 3.19153, 3.89840, 4.96592" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14314, 0.24891, 0.32068, 0.43595, 0.61942, 0.89866, 1.29034", \
            "0.17309, 0.27886, 0.35063, 0.46590, 0.64937, 0.92861, 1.32029", \
            "0.20281, 0.30858, 0.38035, 0.49562, 0.67909, 0.95834, 1.35002", \
            "0.26249, 0.36826, 0.44002, 0.55529, 0.73876, 1.01801, 1.40969", \
            "0.38206, 0.48784, 0.55960, 0.67487, 0.85834, 1.13759, 1.52927", \
            "0.62099, 0.72676, 0.79852, 0.91380, 1.09727, 1.37651, 1.76819", \
            "1.09884, 1.20461, 1.27637, 1.39164, 1.57512, 1.85436, 2.24604" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05648, 0.26889, 0.41398, 0.64880, 1.02769, 1.61936, 2.49488", \
            "0.11888, 0.33129, 0.47638, 0.71120, 1.09009, 1.68176, 2.55728", \
            "0.18080, 0.39321, 0.53830, 0.77312, 1.15201, 1.74368, 2.61920", \
            "0.30512, 0.51753, 0.66262, 0.89744, 1.27633, 1.86800, 2.74352", \
            "0.55424, 0.76665, 0.91174, 1.14656, 1.52545, 2.11712, 2.99264", \
            "1.05200, 1.26441, 1.40950, 1.64432, 2.02321, 2.61488, 3.49040", \
            "2.04752, 2.25993, 2.40502, 2.63984, 3.01873, 3.61040, 4.48592" );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00643, 0.00650, 0.00655, 0.00664, 0.00678, 0.00701, 0.00739", \
            "0.00656, 0.00663, 0.00668, 0.00676, 0.00690, 0.00713, 0.00751", \
            "0.00668, 0.00675, 0.00680, 0.00689, 0.00702, 0.00725, 0.00764", \
            "0.00693, 0.00700, 0.00705, 0.00713, 0.00727, 0.00750, 0.00789", \
            "0.00743, 0.00750, 0.00755, 0.00763, 0.00777, 0.00800, 0.00839", \
            "0.00842, 0.00850, 0.00855, 0.00863, 0.00877, 0.00900, 0.00938", \
            "0.01042, 0.01049, 0.01054, 0.01062, 0.01076, 0.01099, 0.01137" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00676, 0.00683, 0.00688, 0.00696, 0.00710, 0.00733, 0.00771", \
            "0.00689, 0.00696, 0.00701, 0.00710, 0.00724, 0.00747, 0.00785", \
            "0.00703, 0.00710, 0.00715, 0.00723, 0.00737, 0.00760, 0.00799", \
            "0.00730, 0.00737, 0.00742, 0.00751, 0.00765, 0.00788, 0.00826", \
            "0.00785, 0.00792, 0.00797, 0.00806, 0.00819, 0.00842, 0.00881", \
            "0.00895, 0.00902, 0.00907, 0.00915, 0.00929, 0.00952, 0.00990", \
            "0.01114, 0.01121, 0.01126, 0.01134, 0.01148, 0.01171, 0.01209" );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00659, 0.00666, 0.00671, 0.00680, 0.00694, 0.00717, 0.00755", \
            "0.00672, 0.00679, 0.00684, 0.00692, 0.00706, 0.00729, 0.00767", \
            "0.00684, 0.00691, 0.00696, 0.00705, 0.00718, 0.00741, 0.00780", \
            "0.00709, 0.00716, 0.00721, 0.00729, 0.00743, 0.00766, 0.00805", \
            "0.00759, 0.00766, 0.00771, 0.00779, 0.00793, 0.00816, 0.00855", \
            "0.00858, 0.00866, 0.00871, 0.00879, 0.00893, 0.00916, 0.00954", \
            "0.01058, 0.01065, 0.01070, 0.01078, 0.01092, 0.01115, 0.01153" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00692, 0.00699, 0.00704, 0.00712, 0.00726, 0.00749, 0.00787", \
            "0.00705, 0.00712, 0.00717, 0.00726, 0.00740, 0.00763, 0.00801", \
            "0.00719, 0.00726, 0.00731, 0.00739, 0.00753, 0.00776, 0.00815", \
            "0.00746, 0.00753, 0.00758, 0.00767, 0.00781, 0.00804, 0.00842", \
            "0.00801, 0.00808, 0.00813, 0.00822, 0.00835, 0.00858, 0.00897", \
            "0.00911, 0.00918, 0.00923, 0.00931, 0.00945, 0.00968, 0.01006", \
            "0.01130, 0.01137, 0.01142, 0.01150, 0.01164, 0.01187, 0.01225" );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(A0 * !A1)";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00965, 0.00972, 0.00977, 0.00985, 0.00999, 0.01022, 0.01060", \
            "0.00984, 0.00991, 0.00996, 0.01004, 0.01018, 0.01041, 0.01079", \
            "0.01002, 0.01009, 0.01014, 0.01022, 0.01036, 0.01059, 0.01098", \
            "0.01039, 0.01047, 0.01052, 0.01060, 0.01074, 0.01097, 0.01135", \
            "0.01114, 0.01121, 0.01126, 0.01135, 0.01148, 0.01171, 0.01210", \
            "0.01263, 0.01271, 0.01276, 0.01284, 0.01298, 0.01321, 0.01359", \
            "0.01562, 0.01569, 0.01574, 0.01583, 0.01596, 0.01619, 0.01658" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00997, 0.01004, 0.01009, 0.01017, 0.01031, 0.01054, 0.01093", \
            "0.01017, 0.01024, 0.01029, 0.01037, 0.01051, 0.01074, 0.01113", \
            "0.01037, 0.01044, 0.01049, 0.01057, 0.01071, 0.01094, 0.01133", \
            "0.01077, 0.01084, 0.01089, 0.01097, 0.01111, 0.01134, 0.01172", \
            "0.01156, 0.01164, 0.01169, 0.01177, 0.01191, 0.01214, 0.01252", \
            "0.01316, 0.01323, 0.01328, 0.01336, 0.01350, 0.01373, 0.01411", \
            "0.01634, 0.01641, 0.01646, 0.01655, 0.01668, 0.01691, 0.01730" );
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00278055;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00288461;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00505031;
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_leakage_power : 2599.6;
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.12716, 0.31353, 0.43664, 0.63341, 0.94382, 1.40807, 2.03438", \
            "0.16211, 0.34847, 0.47158, 0.66836, 0.97876, 1.44302, 2.06932", \
            "0.19678, 0.38315, 0.50626, 0.70303, 1.01344, 1.47769, 2.10400", \
            "0.26640, 0.45277, 0.57588, 0.77265, 1.08306, 1.54731, 2.17362", \
            "0.40591, 0.59227, 0.71539, 0.91216, 1.22256, 1.68682, 2.31312", \
            "0.68465, 0.87102, 0.99413, 1.19090, 1.50131, 1.96556, 2.59187", \
            "1.24214, 1.42851, 1.55162, 1.74839, 2.05880, 2.52306, 3.14936" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.09375, 0.45183, 0.68807, 1.06510, 1.65826, 2.54070, 3.71651", \
            "0.16863, 0.52671, 0.76295, 1.13998, 1.73314, 2.61558, 3.79139", \
            "0.24294, 0.60101, 0.83725, 1.21429, 1.80745, 2.68988, 3.86569", \
            "0.39212, 0.75020, 0.98644, 1.36347, 1.95663, 2.83907, 4.01488", \
            "0.69107, 1.04914, 1.28538, 1.66242, 2.25558, 3.13801, 4.31382", \
            "1.28838, 1.64645, 1.88269, 2.25973, 2.85289, 3.73532, 4.91113", \
            "2.48300, 2.84108, 3.07732, 3.45435, 4.04751, 4.92995, 6.10576" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.13135, 0.29531, 0.40315, 0.57468, 0.84281, 1.23661, 1.74548", \
            "0.16380, 0.32775, 0.43560, 0.60713, 0.87526, 1.26906, 1.77793", \
            "0.19600, 0.35995, 0.46780, 0.63933, 0.90746, 1.30125, 1.81013", \
            "0.26064, 0.42460, 0.53245, 0.70397, 0.97210, 1.36590, 1.87477", \
            "0.39019, 0.55414, 0.66199, 0.83352, 1.10164, 1.49544, 2.00432", \
            "0.64902, 0.81298, 0.92082, 1.09235, 1.36048, 1.75428, 2.26315", \
            "1.16669, 1.33065, 1.43849, 1.61002, 1.87815, 2.27195, 2.78082" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.10341, 0.38736, 0.57310, 0.86662, 1.31993, 1.96929, 2.75663", \
            "0.17829, 0.46224, 0.64798, 0.94150, 1.39481, 2.04417, 2.83151", \
            "0.25260, 0.53654, 0.72228, 1.01580, 1.46912, 2.11847, 2.90582", \
            "0.40178, 0.68573, 0.87147, 1.16499, 1.61830, 2.26766, 3.05500", \
            "0.70073, 0.98467, 1.17041, 1.46393, 1.91724, 2.56660, 3.35395", \
            "1.29804, 1.58198, 1.76772, 2.06124, 2.51456, 3.16391, 3.95126", \
            "2.49266, 2.77661, 2.96235, 3.25587, 3.70918, 4.35854, 5.14588" );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.15336, 0.33972, 0.46284, 0.65961, 0.97001, 1.43427, 2.06057", \
            "0.19080, 0.37716, 0.50028, 0.69705, 1.00745, 1.47171, 2.09801", \
            "0.22795, 0.41431, 0.53743, 0.73420, 1.04460, 1.50886, 2.13517", \
            "0.30254, 0.48891, 0.61202, 0.80879, 1.11920, 1.58345, 2.20976", \
            "0.45201, 0.63838, 0.76149, 0.95826, 1.26867, 1.73292, 2.35923", \
            "0.75067, 0.93703, 1.06015, 1.25692, 1.56732, 2.03158, 2.65789", \
            "1.34798, 1.53435, 1.65746, 1.85423, 2.16464, 2.62889, 3.25520" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.09375, 0.45183, 0.68807, 1.06510, 1.65826, 2.54070, 3.71651", \
            "0.16863, 0.52671, 0.76295, 1.13998, 1.73314, 2.61558, 3.79139", \
            "0.24294, 0.60101, 0.83725, 1.21429, 1.80745, 2.68988, 3.86569", \
            "0.39212, 0.75020, 0.98644, 1.36347, 1.95663, 2.83907, 4.01488", \
            "0.69107, 1.04914, 1.28538, 1.66242, 2.25558, 3.13801, 4.31382", \
            "1.28838, 1.64645, 1.88269, 2.25973, 2.85289, 3.73532, 4.91113", \
            "2.48300, 2.84108, 3.07732, 3.45435, 4.04751, 4.92995, 6.10576" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.15599, 0.32727, 0.44011, 0.61989, 0.90185, 1.31868, 1.86596", \
            "0.19218, 0.36346, 0.47630, 0.65609, 0.93804, 1.35488, 1.90215", \
            "0.22809, 0.39938, 0.51222, 0.69200, 0.97395, 1.39079, 1.93806", \
            "0.30020, 0.47148, 0.58432, 0.76410, 1.04606, 1.46290, 2.01017", \
            "0.44469, 0.61597, 0.72881, 0.90859, 1.19055, 1.60739, 2.15466", \
            "0.73339, 0.90467, 1.01751, 1.19730, 1.47925, 1.89609, 2.44336", \
            "1.31079, 1.48207, 1.59491, 1.77470, 2.05665, 2.47349, 3.02076" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.10341, 0.38736, 0.57310, 0.86662, 1.31993, 1.96929, 2.75663", \
            "0.17829, 0.46224, 0.64798, 0.94150, 1.39481, 2.04417, 2.83151", \
            "0.25260, 0.53654, 0.72228, 1.01580, 1.46912, 2.11847, 2.90582", \
            "0.40178, 0.68573, 0.87147, 1.16499, 1.61830, 2.26766, 3.05500", \
            "0.70073, 0.98467, 1.17041, 1.46393, 1.91724, 2.56660, 3.35395", \
            "1.29804, 1.58198, 1.76772, 2.06124, 2.51456, 3.16391, 3.95126", \
            "2.49266, 2.77661, 2.96235, 3.25587, 3.70918, 4.35854, 5.14588" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00549, 0.00564, 0.00574, 0.00590, 0.00618, 0.00664, 0.00741", \
            "0.00563, 0.00577, 0.00587, 0.00604, 0.00632, 0.00678, 0.00754", \
            "0.00576, 0.00591, 0.00601, 0.00618, 0.00645, 0.00691, 0.00768", \
            "0.00604, 0.00618, 0.00628, 0.00645, 0.00673, 0.00719, 0.00795", \
            "0.00659, 0.00673, 0.00683, 0.00700, 0.00727, 0.00773, 0.00850", \
            "0.00768, 0.00783, 0.00793, 0.00809, 0.00837, 0.00883, 0.00960", \
            "0.00987, 0.01002, 0.01012, 0.01028, 0.01056, 0.01102, 0.01179" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.00566, 0.00580, 0.00590, 0.00607, 0.00634, 0.00681, 0.00757", \
            "0.00578, 0.00593, 0.00603, 0.00619, 0.00647, 0.00693, 0.00770", \
            "0.00591, 0.00605, 0.00615, 0.00632, 0.00659, 0.00705, 0.00782", \
            "0.00615, 0.00630, 0.00640, 0.00657, 0.00684, 0.00730, 0.00807", \
            "0.00665, 0.00680, 0.00690, 0.00706, 0.00734, 0.00780, 0.00857", \
            "0.00765, 0.00779, 0.00789, 0.00806, 0.00834, 0.00880, 0.00956", \
            "0.00964, 0.00979, 0.00989, 0.01005, 0.01033, 0.01079, 0.01156" );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00805, 0.00820, 0.00830, 0.00846, 0.00874, 0.00920, 0.00997", \
            "0.00820, 0.00835, 0.00845, 0.00861, 0.00889, 0.00935, 0.01012", \
            "0.00835, 0.00850, 0.00860, 0.00876, 0.00904, 0.00950, 0.01027", \
            "0.00865, 0.00880, 0.00890, 0.00906, 0.00934, 0.00980, 0.01057", \
            "0.00925, 0.00939, 0.00949, 0.00966, 0.00994, 0.01040, 0.01116", \
            "0.01044, 0.01059, 0.01069, 0.01085, 0.01113, 0.01159, 0.01236", \
            "0.01283, 0.01298, 0.01308, 0.01324, 0.01352, 0.01398, 0.01475" );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00408184;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.00486017;
    }
  }
  cell (sg13g2_einvn_2) {
    area : 16.3296;
    cell_leakage_power : 2332.11;
    pin (Z) {
      direction : "output";
      function : "!(A)";
      three_state : "TE_B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.11116, 0.29753, 0.42064, 0.61741, 0.92782, 1.39207, 2.01838", \
            "0.14611, 0.33247, 0.45558, 0.65236, 0.96276, 1.42702, 2.05332", \
            "0.18078, 0.36715, 0.49026, 0.68703, 0.99744, 1.46169, 2.08800", \
            "0.25040, 0.43677, 0.55988, 0.75665, 1.06706, 1.53131, 2.15762", \
            "0.38991, 0.57627, 0.69939, 0.89616, 1.20656, 1.67082, 2.29712", \
            "0.66865, 0.85502, 0.97813, 1.17490, 1.48531, 1.94956, 2.57587", \
            "1.22614, 1.41251, 1.53562, 1.73239, 2.04280, 2.50706, 3.13336" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.09375, 0.45183, 0.68807, 1.06510, 1.65826, 2.54070, 3.71651", \
            "0.16863, 0.52671, 0.76295, 1.13998, 1.73314, 2.61558, 3.79139", \
            "0.24294, 0.60101, 0.83725, 1.21429, 1.80745, 2.68988, 3.86569", \
            "0.39212, 0.75020, 0.98644, 1.36347, 1.95663, 2.83907, 4.01488", \
            "0.69107, 1.04914, 1.28538, 1.66242, 2.25558, 3.13801, 4.31382", \
            "1.28838, 1.64645, 1.88269, 2.25973, 2.85289, 3.73532, 4.91113", \
            "2.48300, 2.84108, 3.07732, 3.45435, 4.04751, 4.92995, 6.10576" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.11535, 0.27931, 0.38715, 0.55868, 0.82681, 1.22061, 1.72948", \
            "0.14780, 0.31175, 0.41960, 0.59113, 0.85926, 1.25306, 1.76193", \
            "0.18000, 0.34395, 0.45180, 0.62333, 0.89146, 1.28525, 1.79413", \
            "0.24464, 0.40860, 0.51645, 0.68797, 0.95610, 1.34990, 1.85877", \
            "0.37419, 0.53814, 0.64599, 0.81752, 1.08564, 1.47944, 1.98832", \
            "0.63302, 0.79698, 0.90482, 1.07635, 1.34448, 1.73828, 2.24715", \
            "1.15069, 1.31465, 1.42249, 1.59402, 1.86215, 2.25595, 2.76482" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.10341, 0.38736, 0.57310, 0.86662, 1.31993, 1.96929, 2.75663", \
            "0.17829, 0.46224, 0.64798, 0.94150, 1.39481, 2.04417, 2.83151", \
            "0.25260, 0.53654, 0.72228, 1.01580, 1.46912, 2.11847, 2.90582", \
            "0.40178, 0.68573, 0.87147, 1.16499, 1.61830, 2.26766, 3.05500", \
            "0.70073, 0.98467, 1.17041, 1.46393, 1.91724, 2.56660, 3.35395", \
            "1.29804, 1.58198, 1.76772, 2.06124, 2.51456, 3.16391, 3.95126", \
            "2.49266, 2.77661, 2.96235, 3.25587, 3.70918, 4.35854, 5.14588" );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.13416, 0.32052, 0.44364, 0.64041, 0.95081, 1.41507, 2.04137", \
            "0.17160, 0.35796, 0.48108, 0.67785, 0.98825, 1.45251, 2.07881", \
            "0.20875, 0.39511, 0.51823, 0.71500, 1.02540, 1.48966, 2.11597", \
            "0.28334, 0.46971, 0.59282, 0.78959, 1.10000, 1.56425, 2.19056", \
            "0.43281, 0.61918, 0.74229, 0.93906, 1.24947, 1.71372, 2.34003", \
            "0.73147, 0.91783, 1.04095, 1.23772, 1.54812, 2.01238, 2.63869", \
            "1.32878, 1.51515, 1.63826, 1.83503, 2.14544, 2.60969, 3.23600" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.09375, 0.45183, 0.68807, 1.06510, 1.65826, 2.54070, 3.71651", \
            "0.16863, 0.52671, 0.76295, 1.13998, 1.73314, 2.61558, 3.79139", \
            "0.24294, 0.60101, 0.83725, 1.21429, 1.80745, 2.68988, 3.86569", \
            "0.39212, 0.75020, 0.98644, 1.36347, 1.95663, 2.83907, 4.01488", \
            "0.69107, 1.04914, 1.28538, 1.66242, 2.25558, 3.13801, 4.31382", \
            "1.28838, 1.64645, 1.88269, 2.25973, 2.85289, 3.73532, 4.91113", \
            "2.48300, 2.84108, 3.07732, 3.45435, 4.04751, 4.92995, 6.10576" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00389, 0.00404, 0.00414, 0.00430, 0.00458, 0.00504, 0.00581", \
            "0.00403, 0.00417, 0.00427, 0.00444, 0.00472, 0.00518, 0.00594", \
            "0.00416, 0.00431, 0.00441, 0.00458, 0.00485, 0.00531, 0.00608", \
            "0.00444, 0.00458, 0.00468, 0.00485, 0.00513, 0.00559, 0.00635", \
            "0.00499, 0.00513, 0.00523, 0.00540, 0.00567, 0.00613, 0.00690", \
            "0.00608, 0.00623, 0.00633, 0.00649, 0.00677, 0.00723, 0.00800", \
            "0.00827, 0.00842, 0.00852, 0.00868, 0.00896, 0.00942, 0.01019" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.00406, 0.00420, 0.00430, 0.00447, 0.00474, 0.00521, 0.00597", \
            "0.00418, 0.00433, 0.00443, 0.00459, 0.00487, 0.00533, 0.00610", \
            "0.00431, 0.00445, 0.00455, 0.00472, 0.00499, 0.00545, 0.00622", \
            "0.00455, 0.00470, 0.00480, 0.00497, 0.00524, 0.00570, 0.00647", \
            "0.00505, 0.00520, 0.00530, 0.00546, 0.00574, 0.00620, 0.00697", \
            "0.00605, 0.00619, 0.00629, 0.00646, 0.00674, 0.00720, 0.00796", \
            "0.00804, 0.00819, 0.00829, 0.00845, 0.00873, 0.00919, 0.00996" );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00805, 0.00820, 0.00830, 0.00846, 0.00874, 0.00920, 0.00997", \
            "0.00820, 0.00835, 0.00845, 0.00861, 0.00889, 0.00935, 0.01012", \
            "0.00835, 0.00850, 0.00860, 0.00876, 0.00904, 0.00950, 0.01027", \
            "0.00865, 0.00880, 0.00890, 0.00906, 0.00934, 0.00980, 0.01057", \
            "0.00925, 0.00939, 0.00949, 0.00966, 0.00994, 0.01040, 0.01116", \
            "0.01044, 0.01059, 0.01069, 0.01085, 0.01113, 0.01159, 0.01236", \
            "0.01283, 0.01298, 0.01308, 0.01324, 0.01352, 0.01398, 0.01475" );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00408184;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.00486017;
    }
  }
}
