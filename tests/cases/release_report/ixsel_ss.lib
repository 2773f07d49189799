/* Liberty case of MUX2I_X1 and TINV_X1 at ss, laid out as the characteriser writes it */
library (ixsel_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 125.0;
  nom_voltage : 1.08;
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
    cell_leakage_power : 1090.2;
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
            "0.05937, 0.19131, 0.28053, 0.42327, 0.64888, 0.98757, 1.44837", \
            "0.09447, 0.22641, 0.31563, 0.45837, 0.68398, 1.02267, 1.48347", \
            "0.12930, 0.26124, 0.35046, 0.49320, 0.71881, 1.05750, 1.51830", \
            "0.19923, 0.33117, 0.42039, 0.56313, 0.78874, 1.12743, 1.58823", \
            "0.33936, 0.47130, 0.56052, 0.70326, 0.92887, 1.26756, 1.72836", \
            "0.61935, 0.75129, 0.84051, 0.98325, 1.20886, 1.54755, 2.00835", \
            "1.17933, 1.31127, 1.40049, 1.54323, 1.76884, 2.10753, 2.56833" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06710, 0.33262, 0.51398, 0.80752, 1.28113, 2.02071, 3.11511", \
            "0.17240, 0.43792, 0.61928, 0.91282, 1.38643, 2.12601, 3.22041", \
            "0.27689, 0.54241, 0.72377, 1.01731, 1.49092, 2.23050, 3.32490", \
            "0.48668, 0.75220, 0.93356, 1.22710, 1.70071, 2.44029, 3.53469", \
            "0.90707, 1.17259, 1.35395, 1.64749, 2.12110, 2.86068, 3.95508", \
            "1.74704, 2.01256, 2.19392, 2.48746, 2.96107, 3.70065, 4.79505", \
            "3.42698, 3.69250, 3.87386, 4.16740, 4.64101, 5.38059, 6.47499" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.05047, 0.14963, 0.21691, 0.32498, 0.49698, 0.75877, 1.12597", \
            "0.07972, 0.17888, 0.24616, 0.35423, 0.52623, 0.78803, 1.15522", \
            "0.10875, 0.20791, 0.27519, 0.38325, 0.55526, 0.81705, 1.18425", \
            "0.16702, 0.26618, 0.33346, 0.44153, 0.61353, 0.87533, 1.24252", \
            "0.28380, 0.38296, 0.45024, 0.55830, 0.73031, 0.99210, 1.35930", \
            "0.51712, 0.61628, 0.68356, 0.79163, 0.96363, 1.22542, 1.59262", \
            "0.98377, 1.08293, 1.15021, 1.25828, 1.43028, 1.69207, 2.05928" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.05832, 0.25746, 0.39348, 0.61362, 0.96883, 1.52352, 2.34432", \
            "0.15192, 0.35106, 0.48708, 0.70722, 1.06243, 1.61712, 2.43792", \
            "0.24480, 0.44394, 0.57996, 0.80010, 1.15531, 1.71000, 2.53080", \
            "0.43128, 0.63042, 0.76644, 0.98658, 1.34179, 1.89648, 2.71728", \
            "0.80496, 1.00410, 1.14012, 1.36026, 1.71547, 2.27016, 3.09096", \
            "1.55160, 1.75074, 1.88676, 2.10690, 2.46211, 3.01680, 3.83760", \
            "3.04488, 3.24402, 3.38004, 3.60018, 3.95539, 4.51008, 5.33088" );
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        when : "S";
        cell_rise (delay_template) {
          values ( \
            "0.06102, 0.19632, 0.28788, 0.43449, 0.66658, 1.01607, 1.49487", \
            "0.09612, 0.23142, 0.32298, 0.46959, 0.70168, 1.05117, 1.52997", \
            "0.13095, 0.26625, 0.35781, 0.50442, 0.73651, 1.08600, 1.56480", \
            "0.20088, 0.33618, 0.42774, 0.57435, 0.80644, 1.15593, 1.63473", \
            "0.34101, 0.47631, 0.56787, 0.71448, 0.94657, 1.29606, 1.77486", \
            "0.62100, 0.75630, 0.84786, 0.99447, 1.22656, 1.57605, 2.05485", \
            "1.18098, 1.31628, 1.40784, 1.55445, 1.78654, 2.13603, 2.61483" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06725, 0.33613, 0.51983, 0.81724, 1.29733, 2.04771, 3.16011", \
            "0.17255, 0.44143, 0.62513, 0.92254, 1.40263, 2.15301, 3.26541", \
            "0.27704, 0.54592, 0.72962, 1.02703, 1.50712, 2.25750, 3.36990", \
            "0.48683, 0.75571, 0.93941, 1.23682, 1.71691, 2.46729, 3.57969", \
            "0.90722, 1.17610, 1.35980, 1.65721, 2.13730, 2.88768, 4.00008", \
            "1.74719, 2.01607, 2.19977, 2.49718, 2.97727, 3.72765, 4.84005", \
            "3.42713, 3.69601, 3.87971, 4.17712, 4.65721, 5.40759, 6.51999" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.07732, 0.22901, 0.33154, 0.49550, 0.75439, 1.14233, 1.66793", \
            "0.11476, 0.26645, 0.36898, 0.53294, 0.79183, 1.17977, 1.70537", \
            "0.15191, 0.30361, 0.40613, 0.57010, 0.82898, 1.21692, 1.74252", \
            "0.22651, 0.37820, 0.48073, 0.64469, 0.90358, 1.29151, 1.81711", \
            "0.37598, 0.52767, 0.63020, 0.79416, 1.05305, 1.44098, 1.96658", \
            "0.67463, 0.82633, 0.92885, 1.09282, 1.35170, 1.73964, 2.26524", \
            "1.27195, 1.42364, 1.52617, 1.69013, 1.94902, 2.33695, 2.86255" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.05862, 0.26448, 0.40518, 0.63306, 1.00123, 1.57752, 2.43432", \
            "0.15222, 0.35808, 0.49878, 0.72666, 1.09483, 1.67112, 2.52792", \
            "0.24510, 0.45096, 0.59166, 0.81954, 1.18771, 1.76400, 2.62080", \
            "0.43158, 0.63744, 0.77814, 1.00602, 1.37419, 1.95048, 2.80728", \
            "0.80526, 1.01112, 1.15182, 1.37970, 1.74787, 2.32416, 3.18096", \
            "1.55190, 1.75776, 1.89846, 2.12634, 2.49451, 3.07080, 3.92760", \
            "3.04518, 3.25104, 3.39174, 3.61962, 3.98779, 4.56408, 5.42088" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!D0&D1";
        cell_rise (delay_template) {
          values ( \
            "0.08506, 0.22372, 0.31762, 0.46811, 0.70668, 1.06697, 1.56377", \
            "0.12601, 0.26467, 0.35857, 0.50906, 0.74763, 1.10791, 1.60471", \
            "0.16665, 0.30531, 0.39921, 0.54969, 0.78826, 1.14855, 1.64535", \
            "0.24823, 0.38689, 0.48079, 0.63128, 0.86985, 1.23013, 1.72693", \
            "0.41172, 0.55038, 0.64428, 0.79476, 1.03333, 1.39362, 1.89042", \
            "0.73837, 0.87703, 0.97093, 1.12142, 1.35999, 1.72027, 2.21707", \
            "1.39168, 1.53034, 1.62424, 1.77473, 2.01330, 2.37359, 2.87039" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06890, 0.34114, 0.52718, 0.82846, 1.31503, 2.07621, 3.20661", \
            "0.17420, 0.44644, 0.63248, 0.93376, 1.42033, 2.18151, 3.31191", \
            "0.27869, 0.55093, 0.73697, 1.03825, 1.52482, 2.28600, 3.41640", \
            "0.48848, 0.76072, 0.94676, 1.24804, 1.73461, 2.49579, 3.62619", \
            "0.90887, 1.18111, 1.36715, 1.66843, 2.15500, 2.91618, 4.04658", \
            "1.74884, 2.02108, 2.20712, 2.50840, 2.99497, 3.75615, 4.88655", \
            "3.42878, 3.70102, 3.88706, 4.18834, 4.67491, 5.43609, 6.56649" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.08105, 0.21004, 0.29765, 0.43854, 0.66327, 1.00671, 1.49271", \
            "0.11966, 0.24865, 0.33626, 0.47715, 0.70188, 1.04532, 1.53132", \
            "0.15798, 0.28697, 0.37458, 0.51546, 0.74019, 1.08363, 1.56963", \
            "0.23490, 0.36389, 0.45150, 0.59239, 0.81711, 1.16055, 1.64655", \
            "0.38904, 0.51803, 0.60564, 0.74653, 0.97126, 1.31470, 1.80070", \
            "0.69703, 0.82602, 0.91363, 1.05452, 1.27924, 1.62269, 2.10868", \
            "1.31301, 1.44200, 1.52961, 1.67050, 1.89522, 2.23866, 2.72466" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.05997, 0.26247, 0.40083, 0.62484, 0.98653, 1.55202, 2.39082", \
            "0.15357, 0.35607, 0.49443, 0.71844, 1.08013, 1.64562, 2.48442", \
            "0.24645, 0.44895, 0.58731, 0.81132, 1.17301, 1.73850, 2.57730", \
            "0.43293, 0.63543, 0.77379, 0.99780, 1.35949, 1.92498, 2.76378", \
            "0.80661, 1.00911, 1.14747, 1.37148, 1.73317, 2.29866, 3.13746", \
            "1.55325, 1.75575, 1.89411, 2.11812, 2.47981, 3.04530, 3.88410", \
            "3.04653, 3.24903, 3.38739, 3.61140, 3.97309, 4.53858, 5.37738" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "D0&!D1";
        cell_rise (delay_template) {
          values ( \
            "0.07998, 0.21192, 0.30114, 0.44389, 0.66950, 1.00819, 1.46899", \
            "0.11976, 0.25170, 0.34092, 0.48367, 0.70928, 1.04797, 1.50877", \
            "0.15924, 0.29118, 0.38040, 0.52314, 0.74875, 1.08744, 1.54824", \
            "0.23849, 0.37043, 0.45965, 0.60240, 0.82801, 1.16669, 1.62749", \
            "0.39730, 0.52924, 0.61846, 0.76121, 0.98682, 1.32551, 1.78631", \
            "0.71463, 0.84657, 0.93579, 1.07853, 1.30414, 1.64283, 2.10363", \
            "1.34927, 1.48121, 1.57043, 1.71318, 1.93879, 2.27747, 2.73827" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06860, 0.33412, 0.51548, 0.80902, 1.28263, 2.02221, 3.11661", \
            "0.17390, 0.43942, 0.62078, 0.91432, 1.38793, 2.12751, 3.22191", \
            "0.27839, 0.54391, 0.72527, 1.01881, 1.49242, 2.23200, 3.32640", \
            "0.48818, 0.75370, 0.93506, 1.22860, 1.70221, 2.44179, 3.53619", \
            "0.90857, 1.17409, 1.35545, 1.64899, 2.12260, 2.86218, 3.95658", \
            "1.74854, 2.01406, 2.19542, 2.48896, 2.96257, 3.70215, 4.79655", \
            "3.42848, 3.69400, 3.87536, 4.16890, 4.64251, 5.38209, 6.47649" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.09464, 0.24002, 0.33860, 0.49683, 0.74836, 1.13024, 1.66304", \
            "0.13676, 0.28214, 0.38072, 0.53895, 0.79048, 1.17236, 1.70516", \
            "0.17856, 0.32394, 0.42252, 0.58074, 0.83227, 1.21416, 1.74696", \
            "0.26247, 0.40785, 0.50643, 0.66466, 0.91619, 1.29808, 1.83088", \
            "0.43063, 0.57601, 0.67459, 0.83282, 1.08434, 1.46623, 1.99903", \
            "0.76662, 0.91200, 1.01058, 1.16880, 1.42033, 1.80222, 2.33502", \
            "1.43859, 1.58397, 1.68255, 1.84078, 2.09231, 2.47420, 3.00700" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.06027, 0.26949, 0.41253, 0.64428, 1.01893, 1.60602, 2.48082", \
            "0.15387, 0.36309, 0.50613, 0.73788, 1.11253, 1.69962, 2.57442", \
            "0.24675, 0.45597, 0.59901, 0.83076, 1.20541, 1.79250, 2.66730", \
            "0.43323, 0.64245, 0.78549, 1.01724, 1.39189, 1.97898, 2.85378", \
            "0.80691, 1.01613, 1.15917, 1.39092, 1.76557, 2.35266, 3.22746", \
            "1.55355, 1.76277, 1.90581, 2.13756, 2.51221, 3.09930, 3.97410", \
            "3.04683, 3.25605, 3.39909, 3.63084, 4.00549, 4.59258, 5.46738" );
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_template) {
          values ( \
            "0.00243, 0.00257, 0.00266, 0.00282, 0.00308, 0.00351, 0.00423", \
            "0.00255, 0.00269, 0.00278, 0.00293, 0.00319, 0.00362, 0.00434", \
            "0.00267, 0.00280, 0.00290, 0.00305, 0.00331, 0.00374, 0.00446", \
            "0.00290, 0.00303, 0.00313, 0.00328, 0.00354, 0.00397, 0.00469", \
            "0.00337, 0.00350, 0.00360, 0.00375, 0.00401, 0.00444, 0.00516", \
            "0.00430, 0.00443, 0.00453, 0.00468, 0.00494, 0.00537, 0.00609", \
            "0.00617, 0.00630, 0.00640, 0.00655, 0.00681, 0.00724, 0.00796" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00289, 0.00299, 0.00306, 0.00318, 0.00337, 0.00369, 0.00423", \
            "0.00303, 0.00313, 0.00320, 0.00332, 0.00351, 0.00383, 0.00437", \
            "0.00317, 0.00327, 0.00334, 0.00345, 0.00365, 0.00397, 0.00451", \
            "0.00345, 0.00355, 0.00362, 0.00373, 0.00393, 0.00425, 0.00479", \
            "0.00401, 0.00411, 0.00418, 0.00430, 0.00449, 0.00481, 0.00535", \
            "0.00513, 0.00523, 0.00530, 0.00541, 0.00561, 0.00593, 0.00647", \
            "0.00737, 0.00747, 0.00754, 0.00765, 0.00785, 0.00817, 0.00871" );
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_template) {
          values ( \
            "0.00258, 0.00272, 0.00281, 0.00297, 0.00323, 0.00366, 0.00438", \
            "0.00270, 0.00284, 0.00293, 0.00308, 0.00334, 0.00377, 0.00449", \
            "0.00282, 0.00295, 0.00304, 0.00320, 0.00346, 0.00389, 0.00461", \
            "0.00305, 0.00318, 0.00328, 0.00343, 0.00369, 0.00412, 0.00484", \
            "0.00352, 0.00365, 0.00375, 0.00390, 0.00416, 0.00459, 0.00531", \
            "0.00445, 0.00458, 0.00468, 0.00483, 0.00509, 0.00552, 0.00624", \
            "0.00632, 0.00645, 0.00655, 0.00670, 0.00696, 0.00739, 0.00811" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00274, 0.00284, 0.00291, 0.00302, 0.00322, 0.00354, 0.00408", \
            "0.00286, 0.00296, 0.00303, 0.00315, 0.00335, 0.00367, 0.00421", \
            "0.00299, 0.00309, 0.00316, 0.00328, 0.00347, 0.00380, 0.00434", \
            "0.00325, 0.00335, 0.00342, 0.00354, 0.00373, 0.00405, 0.00459", \
            "0.00376, 0.00386, 0.00393, 0.00405, 0.00424, 0.00457, 0.00511", \
            "0.00479, 0.00489, 0.00496, 0.00508, 0.00527, 0.00559, 0.00613", \
            "0.00684, 0.00694, 0.00701, 0.00713, 0.00732, 0.00765, 0.00819" );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          values ( \
            "0.00470, 0.00483, 0.00493, 0.00508, 0.00534, 0.00577, 0.00649", \
            "0.00487, 0.00501, 0.00510, 0.00526, 0.00552, 0.00595, 0.00667", \
            "0.00505, 0.00518, 0.00528, 0.00543, 0.00569, 0.00612, 0.00684", \
            "0.00540, 0.00553, 0.00563, 0.00578, 0.00604, 0.00647, 0.00719", \
            "0.00610, 0.00623, 0.00633, 0.00648, 0.00674, 0.00717, 0.00789", \
            "0.00750, 0.00763, 0.00773, 0.00788, 0.00814, 0.00857, 0.00929", \
            "0.01030, 0.01043, 0.01053, 0.01068, 0.01094, 0.01137, 0.01209" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00500, 0.00510, 0.00517, 0.00529, 0.00548, 0.00580, 0.00634", \
            "0.00519, 0.00529, 0.00536, 0.00547, 0.00567, 0.00599, 0.00653", \
            "0.00537, 0.00547, 0.00554, 0.00566, 0.00585, 0.00618, 0.00672", \
            "0.00575, 0.00585, 0.00592, 0.00603, 0.00623, 0.00655, 0.00709", \
            "0.00649, 0.00659, 0.00666, 0.00678, 0.00697, 0.00730, 0.00784", \
            "0.00799, 0.00809, 0.00816, 0.00827, 0.00847, 0.00879, 0.00933", \
            "0.01097, 0.01107, 0.01114, 0.01126, 0.01145, 0.01178, 0.01232" );
        }
      }
    }
  }
  cell (TINV_X1) {
    area : 9.072;
    cell_leakage_power : 546.125;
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
            "0.07014, 0.26764, 0.40074, 0.61286, 0.94567, 1.43815, 2.08615", \
            "0.10641, 0.30391, 0.43701, 0.64913, 0.98194, 1.47442, 2.12242", \
            "0.14240, 0.33990, 0.47300, 0.68512, 1.01793, 1.51041, 2.15841", \
            "0.21466, 0.41216, 0.54526, 0.75738, 1.09019, 1.58267, 2.23067", \
            "0.35946, 0.55697, 0.69006, 0.90218, 1.23499, 1.72747, 2.37547", \
            "0.64879, 0.84629, 0.97939, 1.19150, 1.52432, 2.01680, 2.66479", \
            "1.22743, 1.42493, 1.55803, 1.77015, 2.10296, 2.59544, 3.24344" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.08060, 0.47724, 0.74636, 1.17862, 1.86664, 2.91381, 4.38261", \
            "0.18590, 0.58254, 0.85166, 1.28392, 1.97194, 3.01911, 4.48791", \
            "0.29039, 0.68703, 0.95615, 1.38841, 2.07643, 3.12360, 4.59240", \
            "0.50018, 0.89682, 1.16594, 1.59820, 2.28622, 3.33339, 4.80219", \
            "0.92057, 1.31721, 1.58633, 2.01859, 2.70661, 3.75378, 5.22258", \
            "1.76054, 2.15718, 2.42630, 2.85856, 3.54658, 4.59375, 6.06255", \
            "3.44048, 3.83712, 4.10624, 4.53850, 5.22652, 6.27369, 7.74249" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.05928, 0.20802, 0.30894, 0.47104, 0.72904, 1.12173, 1.67253", \
            "0.09087, 0.23961, 0.34053, 0.50263, 0.76063, 1.15332, 1.70412", \
            "0.12222, 0.27096, 0.37188, 0.53397, 0.79198, 1.18467, 1.73547", \
            "0.18515, 0.33389, 0.43481, 0.59691, 0.85492, 1.24761, 1.79841", \
            "0.31127, 0.46001, 0.56093, 0.72303, 0.98104, 1.37372, 1.92452", \
            "0.56326, 0.71200, 0.81292, 0.97502, 1.23303, 1.62571, 2.17651", \
            "1.06724, 1.21598, 1.31690, 1.47900, 1.73701, 2.12970, 2.68050" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.06581, 0.36329, 0.56513, 0.88933, 1.40534, 2.19072, 3.29232", \
            "0.15941, 0.45689, 0.65873, 0.98293, 1.49894, 2.28432, 3.38592", \
            "0.25229, 0.54977, 0.75161, 1.07581, 1.59182, 2.37720, 3.47880", \
            "0.43877, 0.73625, 0.93809, 1.26229, 1.77830, 2.56368, 3.66528", \
            "0.81245, 1.10993, 1.31177, 1.63597, 2.15198, 2.93736, 4.03896", \
            "1.55909, 1.85657, 2.05841, 2.38261, 2.89862, 3.68400, 4.78560", \
            "3.05237, 3.34985, 3.55169, 3.87589, 4.39190, 5.17728, 6.27888" );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          values ( \
            "0.09119, 0.29205, 0.42749, 0.64347, 0.98276, 1.48604, 2.15204", \
            "0.13331, 0.33417, 0.46961, 0.68559, 1.02488, 1.52816, 2.19416", \
            "0.17510, 0.37596, 0.51140, 0.72739, 1.06668, 1.56996, 2.23596", \
            "0.25902, 0.45988, 0.59532, 0.81130, 1.15060, 1.65388, 2.31988", \
            "0.42717, 0.62804, 0.76347, 0.97946, 1.31875, 1.82203, 2.48803", \
            "0.76316, 0.96402, 1.09946, 1.31545, 1.65474, 2.15802, 2.82402", \
            "1.43514, 1.63600, 1.77144, 1.98742, 2.32672, 2.83000, 3.49600" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.08225, 0.48225, 0.75371, 1.18984, 1.88434, 2.94231, 4.42911", \
            "0.18755, 0.58755, 0.85901, 1.29514, 1.98964, 3.04761, 4.53441", \
            "0.29204, 0.69204, 0.96350, 1.39963, 2.09413, 3.15210, 4.63890", \
            "0.50183, 0.90183, 1.17329, 1.60942, 2.30392, 3.36189, 4.84869", \
            "0.92222, 1.32222, 1.59368, 2.02981, 2.72431, 3.78228, 5.26908", \
            "1.76219, 2.16219, 2.43365, 2.86978, 3.56428, 4.62225, 6.10905", \
            "3.44213, 3.84213, 4.11359, 4.54972, 5.24422, 6.30219, 7.78899" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.08292, 0.23838, 0.34398, 0.51381, 0.78478, 1.19907, 1.78587", \
            "0.11802, 0.27348, 0.37908, 0.54891, 0.81988, 1.23417, 1.82097", \
            "0.15285, 0.30831, 0.41391, 0.58374, 0.85471, 1.26900, 1.85580", \
            "0.22278, 0.37824, 0.48384, 0.65367, 0.92464, 1.33893, 1.92573", \
            "0.36291, 0.51837, 0.62397, 0.79380, 1.06477, 1.47906, 2.06586", \
            "0.64290, 0.79836, 0.90396, 1.07379, 1.34476, 1.75905, 2.34585", \
            "1.20288, 1.35834, 1.46394, 1.63377, 1.90474, 2.31903, 2.90583" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.06746, 0.36830, 0.57248, 0.90055, 1.42304, 2.21922, 3.33882", \
            "0.16106, 0.46190, 0.66608, 0.99415, 1.51664, 2.31282, 3.43242", \
            "0.25394, 0.55478, 0.75896, 1.08703, 1.60952, 2.40570, 3.52530", \
            "0.44042, 0.74126, 0.94544, 1.27351, 1.79600, 2.59218, 3.71178", \
            "0.81410, 1.11494, 1.31912, 1.64719, 2.16968, 2.96586, 4.08546", \
            "1.56074, 1.86158, 2.06576, 2.39383, 2.91632, 3.71250, 4.83210", \
            "3.05402, 3.35486, 3.55904, 3.88711, 4.40960, 5.20578, 6.32538" );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          values ( \
            "0.03858, 0.03858, 0.03858, 0.03858, 0.03858, 0.03858, 0.03858", \
            "0.06198, 0.06198, 0.06198, 0.06198, 0.06198, 0.06198, 0.06198", \
            "0.08520, 0.08520, 0.08520, 0.08520, 0.08520, 0.08520, 0.08520", \
            "0.13182, 0.13182, 0.13182, 0.13182, 0.13182, 0.13182, 0.13182", \
            "0.22524, 0.22524, 0.22524, 0.22524, 0.22524, 0.22524, 0.22524", \
            "0.41190, 0.41190, 0.41190, 0.41190, 0.41190, 0.41190, 0.41190", \
            "0.78522, 0.78522, 0.78522, 0.78522, 0.78522, 0.78522, 0.78522" );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02079, 0.02079, 0.02079, 0.02079, 0.02079, 0.02079, 0.02079", \
            "0.03249, 0.03249, 0.03249, 0.03249, 0.03249, 0.03249, 0.03249", \
            "0.04410, 0.04410, 0.04410, 0.04410, 0.04410, 0.04410, 0.04410", \
            "0.06741, 0.06741, 0.06741, 0.06741, 0.06741, 0.06741, 0.06741", \
            "0.11412, 0.11412, 0.11412, 0.11412, 0.11412, 0.11412, 0.11412", \
            "0.20745, 0.20745, 0.20745, 0.20745, 0.20745, 0.20745, 0.20745", \
            "0.39411, 0.39411, 0.39411, 0.39411, 0.39411, 0.39411, 0.39411" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.03502, 0.03502, 0.03502, 0.03502, 0.03502, 0.03502, 0.03502", \
            "0.05608, 0.05608, 0.05608, 0.05608, 0.05608, 0.05608, 0.05608", \
            "0.07698, 0.07698, 0.07698, 0.07698, 0.07698, 0.07698, 0.07698", \
            "0.11894, 0.11894, 0.11894, 0.11894, 0.11894, 0.11894, 0.11894", \
            "0.20302, 0.20302, 0.20302, 0.20302, 0.20302, 0.20302, 0.20302", \
            "0.37101, 0.37101, 0.37101, 0.37101, 0.37101, 0.37101, 0.37101", \
            "0.70700, 0.70700, 0.70700, 0.70700, 0.70700, 0.70700, 0.70700" );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01929, 0.01929, 0.01929, 0.01929, 0.01929, 0.01929, 0.01929", \
            "0.03099, 0.03099, 0.03099, 0.03099, 0.03099, 0.03099, 0.03099", \
            "0.04260, 0.04260, 0.04260, 0.04260, 0.04260, 0.04260, 0.04260", \
            "0.06591, 0.06591, 0.06591, 0.06591, 0.06591, 0.06591, 0.06591", \
            "0.11262, 0.11262, 0.11262, 0.11262, 0.11262, 0.11262, 0.11262", \
            "0.20595, 0.20595, 0.20595, 0.20595, 0.20595, 0.20595, 0.20595", \
            "0.39261, 0.39261, 0.39261, 0.39261, 0.39261, 0.39261, 0.39261" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00183, 0.00193, 0.00200, 0.00212, 0.00231, 0.00264, 0.00318", \
            "0.00193, 0.00204, 0.00211, 0.00222, 0.00242, 0.00274, 0.00328", \
            "0.00204, 0.00214, 0.00221, 0.00233, 0.00252, 0.00284, 0.00338", \
            "0.00225, 0.00235, 0.00242, 0.00254, 0.00273, 0.00305, 0.00359", \
            "0.00267, 0.00277, 0.00284, 0.00296, 0.00315, 0.00348, 0.00402", \
            "0.00351, 0.00361, 0.00368, 0.00380, 0.00399, 0.00432, 0.00486", \
            "0.00519, 0.00529, 0.00536, 0.00548, 0.00567, 0.00599, 0.00653" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00213, 0.00220, 0.00224, 0.00232, 0.00245, 0.00267, 0.00303", \
            "0.00225, 0.00232, 0.00236, 0.00244, 0.00257, 0.00278, 0.00314", \
            "0.00236, 0.00243, 0.00248, 0.00256, 0.00268, 0.00290, 0.00326", \
            "0.00260, 0.00266, 0.00271, 0.00279, 0.00292, 0.00313, 0.00349", \
            "0.00306, 0.00313, 0.00318, 0.00326, 0.00339, 0.00360, 0.00396", \
            "0.00400, 0.00406, 0.00411, 0.00419, 0.00432, 0.00453, 0.00489", \
            "0.00586, 0.00593, 0.00598, 0.00606, 0.00619, 0.00640, 0.00676" );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (energy_template) {
          values ( \
            "0.00319, 0.00329, 0.00336, 0.00347, 0.00367, 0.00399, 0.00453", \
            "0.00331, 0.00341, 0.00348, 0.00360, 0.00380, 0.00412, 0.00466", \
            "0.00344, 0.00354, 0.00361, 0.00373, 0.00392, 0.00425, 0.00479", \
            "0.00370, 0.00380, 0.00387, 0.00399, 0.00418, 0.00450, 0.00504", \
            "0.00421, 0.00431, 0.00438, 0.00450, 0.00469, 0.00502, 0.00556", \
            "0.00524, 0.00534, 0.00541, 0.00553, 0.00572, 0.00604, 0.00658", \
            "0.00729, 0.00739, 0.00746, 0.00758, 0.00777, 0.00810, 0.00864" );
        }
        fall_power (energy_template) {
          values ( \
            "0.00303, 0.00310, 0.00314, 0.00322, 0.00335, 0.00357, 0.00393", \
            "0.00315, 0.00322, 0.00326, 0.00334, 0.00347, 0.00368, 0.00404", \
            "0.00326, 0.00333, 0.00338, 0.00346, 0.00359, 0.00380, 0.00416", \
            "0.00350, 0.00356, 0.00361, 0.00369, 0.00382, 0.00403, 0.00439", \
            "0.00396, 0.00403, 0.00408, 0.00416, 0.00429, 0.00450, 0.00486", \
            "0.00490, 0.00496, 0.00501, 0.00509, 0.00522, 0.00543, 0.00579", \
            "0.00676, 0.00683, 0.00688, 0.00696, 0.00709, 0.00730, 0.00766" );
        }
      }
    }
  }
}
