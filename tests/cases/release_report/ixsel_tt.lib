/* Liberty case of MUX2I_X1 and TINV_X1 at tt, laid out as the characteriser writes it */
library (ixsel_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (MUX2I_X1) {
    area : 14.5152;
    cell_leakage_power : 118.5;
    pin (D0) { direction : input; capacitance : 0.0021; }
    pin (D1) { direction : input; capacitance : 0.0022; }
    pin (S) { direction : input; capacitance : 0.0034; }
    pin (Y) {
      direction : output;
      function : "!((S&D1)|(!S&D0))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D0";
        timing_sense : negative_unate;
        when : "!S";
        cell_rise (delay_template) {
          values ( \
            "0.03958, 0.12754, 0.18702, 0.28218, 0.43259, 0.65838, 0.96558", \
            "0.06298, 0.15094, 0.21042, 0.30558, 0.45599, 0.68178, 0.98898", \
            "0.08620, 0.17416, 0.23364, 0.32880, 0.47921, 0.70500, 1.01220", \
            "0.13282, 0.22078, 0.28026, 0.37542, 0.52583, 0.75162, 1.05882", \
            "0.22624, 0.31420, 0.37368, 0.46884, 0.61925, 0.84504, 1.15224", \
            "0.41290, 0.50086, 0.56034, 0.65550, 0.80591, 1.03170, 1.33890", \
            "0.78622, 0.87418, 0.93366, 1.02882, 1.17923, 1.40502, 1.71222" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.04474, 0.22175, 0.34266, 0.53834, 0.85408, 1.34714, 2.07674", \
            "0.11494, 0.29195, 0.41286, 0.60854, 0.92428, 1.41734, 2.14694", \
            "0.18460, 0.36161, 0.48252, 0.67820, 0.99394, 1.48700, 2.21660", \
            "0.32446, 0.50147, 0.62238, 0.81806, 1.13380, 1.62686, 2.35646", \
            "0.60472, 0.78173, 0.90264, 1.09832, 1.41406, 1.90712, 2.63672", \
            "1.16470, 1.34171, 1.46262, 1.65830, 1.97404, 2.46710, 3.19670", \
            "2.28466, 2.46167, 2.58258, 2.77826, 3.09400, 3.58706, 4.31666" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.03365, 0.09975, 0.14461, 0.21665, 0.33132, 0.50585, 0.75065", \
            "0.05315, 0.11925, 0.16411, 0.23615, 0.35082, 0.52535, 0.77015", \
            "0.07250, 0.13860, 0.18346, 0.25550, 0.37017, 0.54470, 0.78950", \
            "0.11135, 0.17745, 0.22231, 0.29435, 0.40902, 0.58355, 0.82835", \
            "0.18920, 0.25530, 0.30016, 0.37220, 0.48687, 0.66140, 0.90620", \
            "0.34475, 0.41085, 0.45571, 0.52775, 0.64242, 0.81695, 1.06175", \
            "0.65585, 0.72195, 0.76681, 0.83885, 0.95352, 1.12805, 1.37285" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03888, 0.17164, 0.26232, 0.40908, 0.64589, 1.01568, 1.56288", \
            "0.10128, 0.23404, 0.32472, 0.47148, 0.70829, 1.07808, 1.62528", \
            "0.16320, 0.29596, 0.38664, 0.53340, 0.77021, 1.14000, 1.68720", \
            "0.28752, 0.42028, 0.51096, 0.65772, 0.89453, 1.26432, 1.81152", \
            "0.53664, 0.66940, 0.76008, 0.90684, 1.14365, 1.51344, 2.06064", \
            "1.03440, 1.16716, 1.25784, 1.40460, 1.64141, 2.01120, 2.55840", \
            "2.02992, 2.16268, 2.25336, 2.40012, 2.63693, 3.00672, 3.55392" );
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        when : "S";
        cell_rise (delay_template) {
          values ( \
            "0.04068, 0.13088, 0.19192, 0.28966, 0.44439, 0.67738, 0.99658", \
            "0.06408, 0.15428, 0.21532, 0.31306, 0.46779, 0.70078, 1.01998", \
            "0.08730, 0.17750, 0.23854, 0.33628, 0.49101, 0.72400, 1.04320", \
            "0.13392, 0.22412, 0.28516, 0.38290, 0.53763, 0.77062, 1.08982", \
            "0.22734, 0.31754, 0.37858, 0.47632, 0.63105, 0.86404, 1.18324", \
            "0.41400, 0.50420, 0.56524, 0.66298, 0.81771, 1.05070, 1.36990", \
            "0.78732, 0.87752, 0.93856, 1.03630, 1.19103, 1.42402, 1.74322" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.04484, 0.22409, 0.34656, 0.54482, 0.86488, 1.36514, 2.10674", \
            "0.11504, 0.29429, 0.41676, 0.61502, 0.93508, 1.43534, 2.17694", \
            "0.18470, 0.36395, 0.48642, 0.68468, 1.00474, 1.50500, 2.24660", \
            "0.32456, 0.50381, 0.62628, 0.82454, 1.14460, 1.64486, 2.38646", \
            "0.60482, 0.78407, 0.90654, 1.10480, 1.42486, 1.92512, 2.66672", \
            "1.16480, 1.34405, 1.46652, 1.66478, 1.98484, 2.48510, 3.22670", \
            "2.28476, 2.46401, 2.58648, 2.78474, 3.10480, 3.60506, 4.34666" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.05155, 0.15268, 0.22103, 0.33034, 0.50293, 0.76155, 1.11195", \
            "0.07651, 0.17764, 0.24599, 0.35530, 0.52789, 0.78651, 1.13691", \
            "0.10128, 0.20240, 0.27076, 0.38006, 0.55266, 0.81128, 1.16168", \
            "0.15100, 0.25213, 0.32048, 0.42979, 0.60238, 0.86101, 1.21141", \
            "0.25065, 0.35178, 0.42013, 0.52944, 0.70203, 0.96066, 1.31106", \
            "0.44976, 0.55088, 0.61924, 0.72854, 0.90114, 1.15976, 1.51016", \
            "0.84796, 0.94909, 1.01744, 1.12675, 1.29934, 1.55797, 1.90837" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03908, 0.17632, 0.27012, 0.42204, 0.66749, 1.05168, 1.62288", \
            "0.10148, 0.23872, 0.33252, 0.48444, 0.72989, 1.11408, 1.68528", \
            "0.16340, 0.30064, 0.39444, 0.54636, 0.79181, 1.17600, 1.74720", \
            "0.28772, 0.42496, 0.51876, 0.67068, 0.91613, 1.30032, 1.87152", \
            "0.53684, 0.67408, 0.76788, 0.91980, 1.16525, 1.54944, 2.12064", \
            "1.03460, 1.17184, 1.26564, 1.41756, 1.66301, 2.04720, 2.61840", \
            "2.03012, 2.16736, 2.26116, 2.41308, 2.65853, 3.04272, 3.61392" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!D0&D1";
        cell_rise (delay_template) {
          values ( \
            "0.05671, 0.14915, 0.21175, 0.31207, 0.47112, 0.71131, 1.04251", \
            "0.08401, 0.17645, 0.23905, 0.33937, 0.49842, 0.73861, 1.06981", \
            "0.11110, 0.20354, 0.26614, 0.36646, 0.52551, 0.76570, 1.09690", \
            "0.16549, 0.25793, 0.32053, 0.42085, 0.57990, 0.82009, 1.15129", \
            "0.27448, 0.36692, 0.42952, 0.52984, 0.68889, 0.92908, 1.26028", \
            "0.49225, 0.58469, 0.64729, 0.74761, 0.90666, 1.14685, 1.47805", \
            "0.92779, 1.02023, 1.08283, 1.18315, 1.34220, 1.58239, 1.91359" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.04594, 0.22743, 0.35146, 0.55230, 0.87668, 1.38414, 2.13774", \
            "0.11614, 0.29763, 0.42166, 0.62250, 0.94688, 1.45434, 2.20794", \
            "0.18580, 0.36729, 0.49132, 0.69216, 1.01654, 1.52400, 2.27760", \
            "0.32566, 0.50715, 0.63118, 0.83202, 1.15640, 1.66386, 2.41746", \
            "0.60592, 0.78741, 0.91144, 1.11228, 1.43666, 1.94412, 2.69772", \
            "1.16590, 1.34739, 1.47142, 1.67226, 1.99664, 2.50410, 3.25770", \
            "2.28586, 2.46735, 2.59138, 2.79222, 3.11660, 3.62406, 4.37766" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.05404, 0.14003, 0.19844, 0.29236, 0.44218, 0.67114, 0.99514", \
            "0.07978, 0.16577, 0.22418, 0.31810, 0.46792, 0.69688, 1.02088", \
            "0.10532, 0.19131, 0.24972, 0.34364, 0.49346, 0.72242, 1.04642", \
            "0.15660, 0.24259, 0.30100, 0.39492, 0.54474, 0.77370, 1.09770", \
            "0.25936, 0.34536, 0.40376, 0.49769, 0.64750, 0.87646, 1.20046", \
            "0.46469, 0.55068, 0.60909, 0.70301, 0.85283, 1.08179, 1.40579", \
            "0.87534, 0.96133, 1.01974, 1.11366, 1.26348, 1.49244, 1.81644" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03998, 0.17498, 0.26722, 0.41656, 0.65769, 1.03468, 1.59388", \
            "0.10238, 0.23738, 0.32962, 0.47896, 0.72009, 1.09708, 1.65628", \
            "0.16430, 0.29930, 0.39154, 0.54088, 0.78201, 1.15900, 1.71820", \
            "0.28862, 0.42362, 0.51586, 0.66520, 0.90633, 1.28332, 1.84252", \
            "0.53774, 0.67274, 0.76498, 0.91432, 1.15545, 1.53244, 2.09164", \
            "1.03550, 1.17050, 1.26274, 1.41208, 1.65321, 2.03020, 2.58940", \
            "2.03102, 2.16602, 2.25826, 2.40760, 2.64873, 3.02572, 3.58492" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "D0&!D1";
        cell_rise (delay_template) {
          values ( \
            "0.05332, 0.14128, 0.20076, 0.29593, 0.44633, 0.67212, 0.97932", \
            "0.07984, 0.16780, 0.22728, 0.32245, 0.47285, 0.69864, 1.00584", \
            "0.10616, 0.19412, 0.25360, 0.34876, 0.49917, 0.72496, 1.03216", \
            "0.15899, 0.24695, 0.30643, 0.40160, 0.55200, 0.77780, 1.08500", \
            "0.26487, 0.35283, 0.41231, 0.50747, 0.65788, 0.88367, 1.19087", \
            "0.47642, 0.56438, 0.62386, 0.71902, 0.86943, 1.09522, 1.40242", \
            "0.89951, 0.98747, 1.04695, 1.14212, 1.29252, 1.51832, 1.82552" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.04574, 0.22275, 0.34366, 0.53934, 0.85508, 1.34814, 2.07774", \
            "0.11594, 0.29295, 0.41386, 0.60954, 0.92528, 1.41834, 2.14794", \
            "0.18560, 0.36261, 0.48352, 0.67920, 0.99494, 1.48800, 2.21760", \
            "0.32546, 0.50247, 0.62338, 0.81906, 1.13480, 1.62786, 2.35746", \
            "0.60572, 0.78273, 0.90364, 1.09932, 1.41506, 1.90812, 2.63772", \
            "1.16570, 1.34271, 1.46362, 1.65930, 1.97504, 2.46810, 3.19770", \
            "2.28566, 2.46267, 2.58358, 2.77926, 3.09500, 3.58806, 4.31766" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.06309, 0.16001, 0.22573, 0.33122, 0.49890, 0.75350, 1.10870", \
            "0.09117, 0.18809, 0.25381, 0.35930, 0.52698, 0.78158, 1.13678", \
            "0.11904, 0.21596, 0.28168, 0.38716, 0.55485, 0.80944, 1.16464", \
            "0.17498, 0.27190, 0.33762, 0.44311, 0.61079, 0.86538, 1.22058", \
            "0.28708, 0.38401, 0.44972, 0.55521, 0.72290, 0.97749, 1.33269", \
            "0.51108, 0.60800, 0.67372, 0.77920, 0.94689, 1.20148, 1.55668", \
            "0.95906, 1.05598, 1.12170, 1.22719, 1.39487, 1.64946, 2.00466" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04018, 0.17966, 0.27502, 0.42952, 0.67929, 1.07068, 1.65388", \
            "0.10258, 0.24206, 0.33742, 0.49192, 0.74169, 1.13308, 1.71628", \
            "0.16450, 0.30398, 0.39934, 0.55384, 0.80361, 1.19500, 1.77820", \
            "0.28882, 0.42830, 0.52366, 0.67816, 0.92793, 1.31932, 1.90252", \
            "0.53794, 0.67742, 0.77278, 0.92728, 1.17705, 1.56844, 2.15164", \
            "1.03570, 1.17518, 1.27054, 1.42504, 1.67481, 2.06620, 2.64940", \
            "2.03122, 2.17070, 2.26606, 2.42056, 2.67033, 3.06172, 3.64492" );
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_template) {
          values ( \
            "0.00162, 0.00171, 0.00177, 0.00188, 0.00205, 0.00234, 0.00282", \
            "0.00170, 0.00179, 0.00185, 0.00196, 0.00213, 0.00242, 0.00290", \
            "0.00178, 0.00187, 0.00193, 0.00203, 0.00221, 0.00249, 0.00297", \
            "0.00193, 0.00202, 0.00209, 0.00219, 0.00236, 0.00265, 0.00313", \
            "0.00224, 0.00233, 0.00240, 0.00250, 0.00267, 0.00296, 0.00344", \
            "0.00287, 0.00296, 0.00302, 0.00312, 0.00330, 0.00358, 0.00406", \
            "0.00411, 0.00420, 0.00426, 0.00437, 0.00454, 0.00483, 0.00531" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00193, 0.00199, 0.00204, 0.00212, 0.00225, 0.00246, 0.00282", \
            "0.00202, 0.00209, 0.00213, 0.00221, 0.00234, 0.00256, 0.00292", \
            "0.00211, 0.00218, 0.00223, 0.00230, 0.00243, 0.00265, 0.00301", \
            "0.00230, 0.00237, 0.00241, 0.00249, 0.00262, 0.00284, 0.00320", \
            "0.00267, 0.00274, 0.00279, 0.00286, 0.00299, 0.00321, 0.00357", \
            "0.00342, 0.00349, 0.00353, 0.00361, 0.00374, 0.00396, 0.00432", \
            "0.00491, 0.00498, 0.00503, 0.00510, 0.00523, 0.00545, 0.00581" );
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_template) {
          values ( \
            "0.00172, 0.00181, 0.00187, 0.00198, 0.00215, 0.00244, 0.00292", \
            "0.00180, 0.00189, 0.00195, 0.00206, 0.00223, 0.00252, 0.00300", \
            "0.00188, 0.00197, 0.00203, 0.00213, 0.00231, 0.00259, 0.00307", \
            "0.00203, 0.00212, 0.00219, 0.00229, 0.00246, 0.00275, 0.00323", \
            "0.00234, 0.00243, 0.00250, 0.00260, 0.00277, 0.00306, 0.00354", \
            "0.00297, 0.00306, 0.00312, 0.00322, 0.00340, 0.00368, 0.00416", \
            "0.00421, 0.00430, 0.00436, 0.00447, 0.00464, 0.00493, 0.00541" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00182, 0.00189, 0.00194, 0.00201, 0.00214, 0.00236, 0.00272", \
            "0.00191, 0.00198, 0.00202, 0.00210, 0.00223, 0.00245, 0.00281", \
            "0.00199, 0.00206, 0.00211, 0.00219, 0.00232, 0.00253, 0.00289", \
            "0.00217, 0.00223, 0.00228, 0.00236, 0.00249, 0.00270, 0.00306", \
            "0.00251, 0.00258, 0.00262, 0.00270, 0.00283, 0.00304, 0.00340", \
            "0.00319, 0.00326, 0.00331, 0.00338, 0.00351, 0.00373, 0.00409", \
            "0.00456, 0.00463, 0.00468, 0.00475, 0.00488, 0.00510, 0.00546" );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          values ( \
            "0.00313, 0.00322, 0.00328, 0.00339, 0.00356, 0.00385, 0.00433", \
            "0.00325, 0.00334, 0.00340, 0.00350, 0.00368, 0.00396, 0.00444", \
            "0.00336, 0.00345, 0.00352, 0.00362, 0.00379, 0.00408, 0.00456", \
            "0.00360, 0.00369, 0.00375, 0.00385, 0.00403, 0.00431, 0.00479", \
            "0.00407, 0.00415, 0.00422, 0.00432, 0.00449, 0.00478, 0.00526", \
            "0.00500, 0.00509, 0.00515, 0.00525, 0.00543, 0.00571, 0.00619", \
            "0.00687, 0.00695, 0.00702, 0.00712, 0.00729, 0.00758, 0.00806" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00333, 0.00340, 0.00345, 0.00352, 0.00365, 0.00387, 0.00423", \
            "0.00346, 0.00352, 0.00357, 0.00365, 0.00378, 0.00399, 0.00435", \
            "0.00358, 0.00365, 0.00370, 0.00377, 0.00390, 0.00412, 0.00448", \
            "0.00383, 0.00390, 0.00394, 0.00402, 0.00415, 0.00437, 0.00473", \
            "0.00433, 0.00440, 0.00444, 0.00452, 0.00465, 0.00487, 0.00523", \
            "0.00532, 0.00539, 0.00544, 0.00552, 0.00564, 0.00586, 0.00622", \
            "0.00731, 0.00738, 0.00743, 0.00751, 0.00764, 0.00785, 0.00821" );
        }
      }
    }
  }
  cell (TINV_X1) {
    area : 9.072;
    cell_leakage_power : 64.25;
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (EN) { direction : input; capacitance : 0.0031; }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      capacitance : 0.0021;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.04676, 0.17843, 0.26716, 0.40857, 0.63045, 0.95877, 1.39077", \
            "0.07094, 0.20261, 0.29134, 0.43275, 0.65463, 0.98295, 1.41495", \
            "0.09493, 0.22660, 0.31533, 0.45674, 0.67862, 1.00694, 1.43894", \
            "0.14311, 0.27478, 0.36351, 0.50492, 0.72679, 1.05511, 1.48711", \
            "0.23964, 0.37131, 0.46004, 0.60145, 0.82333, 1.15165, 1.58365", \
            "0.43252, 0.56419, 0.65292, 0.79433, 1.01621, 1.34453, 1.77653", \
            "0.81829, 0.94996, 1.03869, 1.18010, 1.40197, 1.73029, 2.16229" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.05373, 0.31816, 0.49757, 0.78575, 1.24443, 1.94254, 2.92174", \
            "0.12393, 0.38836, 0.56777, 0.85595, 1.31463, 2.01274, 2.99194", \
            "0.19359, 0.45802, 0.63743, 0.92561, 1.38429, 2.08240, 3.06160", \
            "0.33345, 0.59788, 0.77729, 1.06547, 1.52415, 2.22226, 3.20146", \
            "0.61371, 0.87814, 1.05755, 1.34573, 1.80441, 2.50252, 3.48172", \
            "1.17369, 1.43812, 1.61753, 1.90571, 2.36439, 3.06250, 4.04170", \
            "2.29365, 2.55808, 2.73749, 3.02567, 3.48435, 4.18246, 5.16166" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.03952, 0.13868, 0.20596, 0.31402, 0.48603, 0.74782, 1.11502", \
            "0.06058, 0.15974, 0.22702, 0.33508, 0.50709, 0.76888, 1.13608", \
            "0.08148, 0.18064, 0.24792, 0.35598, 0.52799, 0.78978, 1.15698", \
            "0.12344, 0.22260, 0.28987, 0.39794, 0.56995, 0.83174, 1.19894", \
            "0.20751, 0.30667, 0.37395, 0.48202, 0.65402, 0.91582, 1.28302", \
            "0.37551, 0.47467, 0.54195, 0.65001, 0.82202, 1.08381, 1.45101", \
            "0.71150, 0.81066, 0.87794, 0.98600, 1.15801, 1.41980, 1.78700" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04387, 0.24219, 0.37675, 0.59289, 0.93690, 1.46048, 2.19488", \
            "0.10627, 0.30459, 0.43915, 0.65529, 0.99930, 1.52288, 2.25728", \
            "0.16819, 0.36651, 0.50107, 0.71721, 1.06122, 1.58480, 2.31920", \
            "0.29251, 0.49083, 0.62539, 0.84153, 1.18554, 1.70912, 2.44352", \
            "0.54163, 0.73995, 0.87451, 1.09065, 1.43466, 1.95824, 2.69264", \
            "1.03939, 1.23771, 1.37227, 1.58841, 1.93242, 2.45600, 3.19040", \
            "2.03491, 2.23323, 2.36779, 2.58393, 2.92794, 3.45152, 4.18592" );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          values ( \
            "0.06079, 0.19470, 0.28499, 0.42898, 0.65518, 0.99070, 1.43470", \
            "0.08887, 0.22278, 0.31307, 0.45706, 0.68326, 1.01878, 1.46278", \
            "0.11673, 0.25064, 0.34093, 0.48492, 0.71112, 1.04664, 1.49064", \
            "0.17268, 0.30659, 0.39688, 0.54087, 0.76706, 1.10258, 1.54658", \
            "0.28478, 0.41869, 0.50898, 0.65297, 0.87917, 1.21469, 1.65869", \
            "0.50877, 0.64268, 0.73297, 0.87696, 1.10316, 1.43868, 1.88268", \
            "0.95676, 1.09067, 1.18096, 1.32495, 1.55114, 1.88666, 2.33066" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.05483, 0.32150, 0.50247, 0.79323, 1.25623, 1.96154, 2.95274", \
            "0.12503, 0.39170, 0.57267, 0.86343, 1.32643, 2.03174, 3.02294", \
            "0.19469, 0.46136, 0.64233, 0.93309, 1.39609, 2.10140, 3.09260", \
            "0.33455, 0.60122, 0.78219, 1.07295, 1.53595, 2.24126, 3.23246", \
            "0.61481, 0.88148, 1.06245, 1.35321, 1.81621, 2.52152, 3.51272", \
            "1.17479, 1.44146, 1.62243, 1.91319, 2.37619, 3.08150, 4.07270", \
            "2.29475, 2.56142, 2.74239, 3.03315, 3.49615, 4.20146, 5.19266" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.05528, 0.15892, 0.22932, 0.34254, 0.52319, 0.79938, 1.19058", \
            "0.07868, 0.18232, 0.25272, 0.36594, 0.54659, 0.82278, 1.21398", \
            "0.10190, 0.20554, 0.27594, 0.38916, 0.56981, 0.84600, 1.23720", \
            "0.14852, 0.25216, 0.32256, 0.43578, 0.61643, 0.89262, 1.28382", \
            "0.24194, 0.34558, 0.41598, 0.52920, 0.70985, 0.98604, 1.37724", \
            "0.42860, 0.53224, 0.60264, 0.71586, 0.89651, 1.17270, 1.56390", \
            "0.80192, 0.90556, 0.97596, 1.08918, 1.26983, 1.54602, 1.93722" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04497, 0.24553, 0.38165, 0.60037, 0.94870, 1.47948, 2.22588", \
            "0.10737, 0.30793, 0.44405, 0.66277, 1.01110, 1.54188, 2.28828", \
            "0.16929, 0.36985, 0.50597, 0.72469, 1.07302, 1.60380, 2.35020", \
            "0.29361, 0.49417, 0.63029, 0.84901, 1.19734, 1.72812, 2.47452", \
            "0.54273, 0.74329, 0.87941, 1.09813, 1.44646, 1.97724, 2.72364", \
            "1.04049, 1.24105, 1.37717, 1.59589, 1.94422, 2.47500, 3.22140", \
            "2.03601, 2.23657, 2.37269, 2.59141, 2.93974, 3.47052, 4.21692" );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          values ( \
            "0.02572, 0.02572, 0.02572, 0.02572, 0.02572, 0.02572, 0.02572", \
            "0.04132, 0.04132, 0.04132, 0.04132, 0.04132, 0.04132, 0.04132", \
            "0.05680, 0.05680, 0.05680, 0.05680, 0.05680, 0.05680, 0.05680", \
            "0.08788, 0.08788, 0.08788, 0.08788, 0.08788, 0.08788, 0.08788", \
            "0.15016, 0.15016, 0.15016, 0.15016, 0.15016, 0.15016, 0.15016", \
            "0.27460, 0.27460, 0.27460, 0.27460, 0.27460, 0.27460, 0.27460", \
            "0.52348, 0.52348, 0.52348, 0.52348, 0.52348, 0.52348, 0.52348" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.01386, 0.01386, 0.01386, 0.01386, 0.01386, 0.01386, 0.01386", \
            "0.02166, 0.02166, 0.02166, 0.02166, 0.02166, 0.02166, 0.02166", \
            "0.02940, 0.02940, 0.02940, 0.02940, 0.02940, 0.02940, 0.02940", \
            "0.04494, 0.04494, 0.04494, 0.04494, 0.04494, 0.04494, 0.04494", \
            "0.07608, 0.07608, 0.07608, 0.07608, 0.07608, 0.07608, 0.07608", \
            "0.13830, 0.13830, 0.13830, 0.13830, 0.13830, 0.13830, 0.13830", \
            "0.26274, 0.26274, 0.26274, 0.26274, 0.26274, 0.26274, 0.26274" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02335, 0.02335, 0.02335, 0.02335, 0.02335, 0.02335, 0.02335", \
            "0.03739, 0.03739, 0.03739, 0.03739, 0.03739, 0.03739, 0.03739", \
            "0.05132, 0.05132, 0.05132, 0.05132, 0.05132, 0.05132, 0.05132", \
            "0.07929, 0.07929, 0.07929, 0.07929, 0.07929, 0.07929, 0.07929", \
            "0.13534, 0.13534, 0.13534, 0.13534, 0.13534, 0.13534, 0.13534", \
            "0.24734, 0.24734, 0.24734, 0.24734, 0.24734, 0.24734, 0.24734", \
            "0.47133, 0.47133, 0.47133, 0.47133, 0.47133, 0.47133, 0.47133" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01286, 0.01286, 0.01286, 0.01286, 0.01286, 0.01286, 0.01286", \
            "0.02066, 0.02066, 0.02066, 0.02066, 0.02066, 0.02066, 0.02066", \
            "0.02840, 0.02840, 0.02840, 0.02840, 0.02840, 0.02840, 0.02840", \
            "0.04394, 0.04394, 0.04394, 0.04394, 0.04394, 0.04394, 0.04394", \
            "0.07508, 0.07508, 0.07508, 0.07508, 0.07508, 0.07508, 0.07508", \
            "0.13730, 0.13730, 0.13730, 0.13730, 0.13730, 0.13730, 0.13730", \
            "0.26174, 0.26174, 0.26174, 0.26174, 0.26174, 0.26174, 0.26174" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00122, 0.00129, 0.00133, 0.00141, 0.00154, 0.00176, 0.00212", \
            "0.00129, 0.00136, 0.00140, 0.00148, 0.00161, 0.00183, 0.00219", \
            "0.00136, 0.00143, 0.00147, 0.00155, 0.00168, 0.00190, 0.00226", \
            "0.00150, 0.00157, 0.00161, 0.00169, 0.00182, 0.00204, 0.00240", \
            "0.00178, 0.00185, 0.00189, 0.00197, 0.00210, 0.00232, 0.00268", \
            "0.00234, 0.00241, 0.00245, 0.00253, 0.00266, 0.00288, 0.00324", \
            "0.00346, 0.00353, 0.00357, 0.00365, 0.00378, 0.00400, 0.00436" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00142, 0.00147, 0.00150, 0.00155, 0.00163, 0.00178, 0.00202", \
            "0.00150, 0.00154, 0.00157, 0.00163, 0.00171, 0.00186, 0.00210", \
            "0.00158, 0.00162, 0.00165, 0.00170, 0.00179, 0.00193, 0.00217", \
            "0.00173, 0.00178, 0.00181, 0.00186, 0.00195, 0.00209, 0.00233", \
            "0.00204, 0.00209, 0.00212, 0.00217, 0.00226, 0.00240, 0.00264", \
            "0.00266, 0.00271, 0.00274, 0.00279, 0.00288, 0.00302, 0.00326", \
            "0.00391, 0.00395, 0.00399, 0.00404, 0.00412, 0.00427, 0.00451" );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (energy_template) {
          values ( \
            "0.00212, 0.00219, 0.00224, 0.00231, 0.00244, 0.00266, 0.00302", \
            "0.00221, 0.00228, 0.00232, 0.00240, 0.00253, 0.00275, 0.00311", \
            "0.00229, 0.00236, 0.00241, 0.00249, 0.00262, 0.00283, 0.00319", \
            "0.00247, 0.00253, 0.00258, 0.00266, 0.00279, 0.00300, 0.00336", \
            "0.00281, 0.00288, 0.00292, 0.00300, 0.00313, 0.00334, 0.00370", \
            "0.00349, 0.00356, 0.00361, 0.00368, 0.00381, 0.00403, 0.00439", \
            "0.00486, 0.00493, 0.00498, 0.00505, 0.00518, 0.00540, 0.00576" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00202, 0.00207, 0.00210, 0.00215, 0.00223, 0.00238, 0.00262", \
            "0.00210, 0.00214, 0.00217, 0.00223, 0.00231, 0.00246, 0.00270", \
            "0.00218, 0.00222, 0.00225, 0.00230, 0.00239, 0.00253, 0.00277", \
            "0.00233, 0.00238, 0.00241, 0.00246, 0.00255, 0.00269, 0.00293", \
            "0.00264, 0.00269, 0.00272, 0.00277, 0.00286, 0.00300, 0.00324", \
            "0.00327, 0.00331, 0.00334, 0.00339, 0.00348, 0.00362, 0.00386", \
            "0.00451, 0.00455, 0.00459, 0.00464, 0.00472, 0.00487, 0.00511" );
        }
      }
    }
  }
}
