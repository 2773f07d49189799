/* Liberty case of the kit cells compared with release 1, laid out as the kit's typ Liberty */
library (kit_typ) {
  revision : "$Revision: 0.0.1 $";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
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
    cell_leakage_power : 246.339;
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
            "0.06732, 0.14686, 0.20108, 0.28860, 0.42919, 0.64692, 0.96372", \
            "0.08292, 0.16246, 0.21668, 0.30420, 0.44479, 0.66252, 0.97932", \
            "0.09840, 0.17794, 0.23216, 0.31968, 0.46027, 0.67800, 0.99480", \
            "0.12948, 0.20902, 0.26324, 0.35076, 0.49135, 0.70908, 1.02588", \
            "0.19176, 0.27130, 0.32552, 0.41304, 0.55363, 0.77136, 1.08816", \
            "0.31620, 0.39574, 0.44996, 0.53748, 0.67807, 0.89580, 1.21260", \
            "0.56508, 0.64462, 0.69884, 0.78636, 0.92695, 1.14468, 1.46148" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03630, 0.19146, 0.29774, 0.47030, 0.75031, 1.19210, 1.85930", \
            "0.07530, 0.23046, 0.33674, 0.50930, 0.78931, 1.23110, 1.89830", \
            "0.11400, 0.26916, 0.37544, 0.54800, 0.82801, 1.26980, 1.93700", \
            "0.19170, 0.34686, 0.45314, 0.62570, 0.90571, 1.34750, 2.01470", \
            "0.34740, 0.50256, 0.60884, 0.78140, 1.06141, 1.50320, 2.17040", \
            "0.65850, 0.81366, 0.91994, 1.09250, 1.37251, 1.81430, 2.48150", \
            "1.28070, 1.43586, 1.54214, 1.71470, 1.99471, 2.43650, 3.10370" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07709, 0.14320, 0.18805, 0.26009, 0.37476, 0.54929, 0.79409", \
            "0.09425, 0.16036, 0.20521, 0.27725, 0.39192, 0.56645, 0.81125", \
            "0.11128, 0.17738, 0.22224, 0.29428, 0.40895, 0.58348, 0.82828", \
            "0.14547, 0.21157, 0.25643, 0.32847, 0.44314, 0.61767, 0.86247", \
            "0.21397, 0.28008, 0.32493, 0.39698, 0.51165, 0.68618, 0.93098", \
            "0.35086, 0.41696, 0.46182, 0.53386, 0.64853, 0.82306, 1.06786", \
            "0.62463, 0.69073, 0.73559, 0.80763, 0.92230, 1.09683, 1.34163" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03530, 0.16806, 0.25874, 0.40550, 0.64231, 1.01210, 1.55930", \
            "0.07430, 0.20706, 0.29774, 0.44450, 0.68131, 1.05110, 1.59830", \
            "0.11300, 0.24576, 0.33644, 0.48320, 0.72001, 1.08980, 1.63700", \
            "0.19070, 0.32346, 0.41414, 0.56090, 0.79771, 1.16750, 1.71470", \
            "0.34640, 0.47916, 0.56984, 0.71660, 0.95341, 1.32320, 1.87040", \
            "0.65750, 0.79026, 0.88094, 1.02770, 1.26451, 1.63430, 2.18150", \
            "1.27970, 1.41246, 1.50314, 1.64990, 1.88671, 2.25650, 2.80370" );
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
            "0.06932, 0.14886, 0.20308, 0.29060, 0.43119, 0.64892, 0.96572", \
            "0.08492, 0.16446, 0.21868, 0.30620, 0.44679, 0.66452, 0.98132", \
            "0.10040, 0.17994, 0.23416, 0.32168, 0.46227, 0.68000, 0.99680", \
            "0.13148, 0.21102, 0.26524, 0.35276, 0.49335, 0.71108, 1.02788", \
            "0.19376, 0.27330, 0.32752, 0.41504, 0.55563, 0.77336, 1.09016", \
            "0.31820, 0.39774, 0.45196, 0.53948, 0.68007, 0.89780, 1.21460", \
            "0.56708, 0.64662, 0.70084, 0.78836, 0.92895, 1.14668, 1.46348" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03630, 0.19146, 0.29774, 0.47030, 0.75031, 1.19210, 1.85930", \
            "0.07530, 0.23046, 0.33674, 0.50930, 0.78931, 1.23110, 1.89830", \
            "0.11400, 0.26916, 0.37544, 0.54800, 0.82801, 1.26980, 1.93700", \
            "0.19170, 0.34686, 0.45314, 0.62570, 0.90571, 1.34750, 2.01470", \
            "0.34740, 0.50256, 0.60884, 0.78140, 1.06141, 1.50320, 2.17040", \
            "0.65850, 0.81366, 0.91994, 1.09250, 1.37251, 1.81430, 2.48150", \
            "1.28070, 1.43586, 1.54214, 1.71470, 1.99471, 2.43650, 3.10370" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07619, 0.14454, 0.19095, 0.26557, 0.38456, 0.56629, 0.82309", \
            "0.09335, 0.16170, 0.20811, 0.28273, 0.40172, 0.58345, 0.84025", \
            "0.11038, 0.17872, 0.22514, 0.29976, 0.41875, 0.60048, 0.85728", \
            "0.14457, 0.21291, 0.25933, 0.33395, 0.45294, 0.63467, 0.89147", \
            "0.21307, 0.28142, 0.32783, 0.40246, 0.52145, 0.70318, 0.95998", \
            "0.34996, 0.41830, 0.46472, 0.53934, 0.65833, 0.84006, 1.09686", \
            "0.62373, 0.69207, 0.73849, 0.81311, 0.93210, 1.11383, 1.37063" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03530, 0.16806, 0.25874, 0.40550, 0.64231, 1.01210, 1.55930", \
            "0.07430, 0.20706, 0.29774, 0.44450, 0.68131, 1.05110, 1.59830", \
            "0.11300, 0.24576, 0.33644, 0.48320, 0.72001, 1.08980, 1.63700", \
            "0.19070, 0.32346, 0.41414, 0.56090, 0.79771, 1.16750, 1.71470", \
            "0.34640, 0.47916, 0.56984, 0.71660, 0.95341, 1.32320, 1.87040", \
            "0.65750, 0.79026, 0.88094, 1.02770, 1.26451, 1.63430, 2.18150", \
            "1.27970, 1.41246, 1.50314, 1.64990, 1.88671, 2.25650, 2.80370" );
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
            "0.08825, 0.16779, 0.22201, 0.30953, 0.45012, 0.66785, 0.98465", \
            "0.10775, 0.18729, 0.24151, 0.32903, 0.46962, 0.68735, 1.00415", \
            "0.12710, 0.20664, 0.26086, 0.34838, 0.48897, 0.70670, 1.02350", \
            "0.16595, 0.24549, 0.29971, 0.38723, 0.52782, 0.74555, 1.06235", \
            "0.24380, 0.32334, 0.37756, 0.46508, 0.60567, 0.82340, 1.14020", \
            "0.39935, 0.47889, 0.53311, 0.62063, 0.76122, 0.97895, 1.29575", \
            "0.71045, 0.78999, 0.84421, 0.93173, 1.07232, 1.29005, 1.60685" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03630, 0.19146, 0.29774, 0.47030, 0.75031, 1.19210, 1.85930", \
            "0.07530, 0.23046, 0.33674, 0.50930, 0.78931, 1.23110, 1.89830", \
            "0.11400, 0.26916, 0.37544, 0.54800, 0.82801, 1.26980, 1.93700", \
            "0.19170, 0.34686, 0.45314, 0.62570, 0.90571, 1.34750, 2.01470", \
            "0.34740, 0.50256, 0.60884, 0.78140, 1.06141, 1.50320, 2.17040", \
            "0.65850, 0.81366, 0.91994, 1.09250, 1.37251, 1.81430, 2.48150", \
            "1.28070, 1.43586, 1.54214, 1.71470, 1.99471, 2.43650, 3.10370" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09246, 0.15857, 0.20342, 0.27547, 0.39014, 0.56466, 0.80946", \
            "0.11118, 0.17729, 0.22214, 0.29419, 0.40886, 0.58338, 0.82818", \
            "0.12976, 0.19586, 0.24072, 0.31276, 0.42743, 0.60196, 0.84676", \
            "0.16705, 0.23316, 0.27801, 0.35006, 0.46473, 0.63926, 0.88406", \
            "0.24179, 0.30790, 0.35275, 0.42479, 0.53946, 0.71399, 0.95879", \
            "0.39112, 0.45722, 0.50208, 0.57412, 0.68879, 0.86332, 1.10812", \
            "0.68977, 0.75588, 0.80073, 0.87278, 0.98745, 1.16198, 1.40678" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03530, 0.16806, 0.25874, 0.40550, 0.64231, 1.01210, 1.55930", \
            "0.07430, 0.20706, 0.29774, 0.44450, 0.68131, 1.05110, 1.59830", \
            "0.11300, 0.24576, 0.33644, 0.48320, 0.72001, 1.08980, 1.63700", \
            "0.19070, 0.32346, 0.41414, 0.56090, 0.79771, 1.16750, 1.71470", \
            "0.34640, 0.47916, 0.56984, 0.71660, 0.95341, 1.32320, 1.87040", \
            "0.65750, 0.79026, 0.88094, 1.02770, 1.26451, 1.63430, 2.18150", \
            "1.27970, 1.41246, 1.50314, 1.64990, 1.88671, 2.25650, 2.80370" );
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
            "0.08925, 0.16879, 0.22301, 0.31053, 0.45112, 0.66885, 0.98565", \
            "0.10875, 0.18829, 0.24251, 0.33003, 0.47062, 0.68835, 1.00515", \
            "0.12810, 0.20764, 0.26186, 0.34938, 0.48997, 0.70770, 1.02450", \
            "0.16695, 0.24649, 0.30071, 0.38823, 0.52882, 0.74655, 1.06335", \
            "0.24480, 0.32434, 0.37856, 0.46608, 0.60667, 0.82440, 1.14120", \
            "0.40035, 0.47989, 0.53411, 0.62163, 0.76222, 0.97995, 1.29675", \
            "0.71145, 0.79099, 0.84521, 0.93273, 1.07332, 1.29105, 1.60785" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03630, 0.19146, 0.29774, 0.47030, 0.75031, 1.19210, 1.85930", \
            "0.07530, 0.23046, 0.33674, 0.50930, 0.78931, 1.23110, 1.89830", \
            "0.11400, 0.26916, 0.37544, 0.54800, 0.82801, 1.26980, 1.93700", \
            "0.19170, 0.34686, 0.45314, 0.62570, 0.90571, 1.34750, 2.01470", \
            "0.34740, 0.50256, 0.60884, 0.78140, 1.06141, 1.50320, 2.17040", \
            "0.65850, 0.81366, 0.91994, 1.09250, 1.37251, 1.81430, 2.48150", \
            "1.28070, 1.43586, 1.54214, 1.71470, 1.99471, 2.43650, 3.10370" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09346, 0.15957, 0.20442, 0.27647, 0.39114, 0.56566, 0.81046", \
            "0.11218, 0.17829, 0.22314, 0.29519, 0.40986, 0.58438, 0.82918", \
            "0.13076, 0.19686, 0.24172, 0.31376, 0.42843, 0.60296, 0.84776", \
            "0.16805, 0.23416, 0.27901, 0.35106, 0.46573, 0.64026, 0.88506", \
            "0.24279, 0.30890, 0.35375, 0.42579, 0.54046, 0.71499, 0.95979", \
            "0.39212, 0.45822, 0.50308, 0.57512, 0.68979, 0.86432, 1.10912", \
            "0.69077, 0.75688, 0.80173, 0.87378, 0.98845, 1.16298, 1.40778" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03530, 0.16806, 0.25874, 0.40550, 0.64231, 1.01210, 1.55930", \
            "0.07430, 0.20706, 0.29774, 0.44450, 0.68131, 1.05110, 1.59830", \
            "0.11300, 0.24576, 0.33644, 0.48320, 0.72001, 1.08980, 1.63700", \
            "0.19070, 0.32346, 0.41414, 0.56090, 0.79771, 1.16750, 1.71470", \
            "0.34640, 0.47916, 0.56984, 0.71660, 0.95341, 1.32320, 1.87040", \
            "0.65750, 0.79026, 0.88094, 1.02770, 1.26451, 1.63430, 2.18150", \
            "1.27970, 1.41246, 1.50314, 1.64990, 1.88671, 2.25650, 2.80370" );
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
            "0.09135, 0.17313, 0.22891, 0.31901, 0.46392, 0.68885, 1.01765", \
            "0.11085, 0.19263, 0.24841, 0.33851, 0.48342, 0.70835, 1.03715", \
            "0.13020, 0.21198, 0.26776, 0.35786, 0.50277, 0.72770, 1.05650", \
            "0.16905, 0.25083, 0.30661, 0.39671, 0.54162, 0.76655, 1.09535", \
            "0.24690, 0.32868, 0.38446, 0.47456, 0.61947, 0.84440, 1.17320", \
            "0.40245, 0.48423, 0.54001, 0.63011, 0.77502, 0.99995, 1.32875", \
            "0.71355, 0.79533, 0.85111, 0.94121, 1.08612, 1.31105, 1.63985" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03630, 0.19146, 0.29774, 0.47030, 0.75031, 1.19210, 1.85930", \
            "0.07530, 0.23046, 0.33674, 0.50930, 0.78931, 1.23110, 1.89830", \
            "0.11400, 0.26916, 0.37544, 0.54800, 0.82801, 1.26980, 1.93700", \
            "0.19170, 0.34686, 0.45314, 0.62570, 0.90571, 1.34750, 2.01470", \
            "0.34740, 0.50256, 0.60884, 0.78140, 1.06141, 1.50320, 2.17040", \
            "0.65850, 0.81366, 0.91994, 1.09250, 1.37251, 1.81430, 2.48150", \
            "1.28070, 1.43586, 1.54214, 1.71470, 1.99471, 2.43650, 3.10370" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.08946, 0.15557, 0.20042, 0.27247, 0.38714, 0.56166, 0.80646", \
            "0.10818, 0.17429, 0.21914, 0.29119, 0.40586, 0.58038, 0.82518", \
            "0.12676, 0.19286, 0.23772, 0.30976, 0.42443, 0.59896, 0.84376", \
            "0.16405, 0.23016, 0.27501, 0.34706, 0.46173, 0.63626, 0.88106", \
            "0.23879, 0.30490, 0.34975, 0.42179, 0.53646, 0.71099, 0.95579", \
            "0.38812, 0.45422, 0.49908, 0.57112, 0.68579, 0.86032, 1.10512", \
            "0.68677, 0.75288, 0.79773, 0.86978, 0.98445, 1.15898, 1.40378" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03530, 0.16806, 0.25874, 0.40550, 0.64231, 1.01210, 1.55930", \
            "0.07430, 0.20706, 0.29774, 0.44450, 0.68131, 1.05110, 1.59830", \
            "0.11300, 0.24576, 0.33644, 0.48320, 0.72001, 1.08980, 1.63700", \
            "0.19070, 0.32346, 0.41414, 0.56090, 0.79771, 1.16750, 1.71470", \
            "0.34640, 0.47916, 0.56984, 0.71660, 0.95341, 1.32320, 1.87040", \
            "0.65750, 0.79026, 0.88094, 1.02770, 1.26451, 1.63430, 2.18150", \
            "1.27970, 1.41246, 1.50314, 1.64990, 1.88671, 2.25650, 2.80370" );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00402, 0.00407, 0.00410, 0.00415, 0.00423, 0.00438, 0.00462", \
            "0.00410, 0.00414, 0.00417, 0.00423, 0.00431, 0.00446, 0.00470", \
            "0.00418, 0.00422, 0.00425, 0.00430, 0.00439, 0.00453, 0.00477", \
            "0.00433, 0.00438, 0.00441, 0.00446, 0.00455, 0.00469, 0.00493", \
            "0.00464, 0.00469, 0.00472, 0.00477, 0.00486, 0.00500, 0.00524", \
            "0.00527, 0.00531, 0.00534, 0.00539, 0.00548, 0.00562, 0.00586", \
            "0.00651, 0.00655, 0.00659, 0.00664, 0.00672, 0.00687, 0.00711" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00422, 0.00427, 0.00430, 0.00435, 0.00444, 0.00458, 0.00482", \
            "0.00431, 0.00435, 0.00438, 0.00444, 0.00452, 0.00467, 0.00491", \
            "0.00439, 0.00444, 0.00447, 0.00452, 0.00461, 0.00475, 0.00499", \
            "0.00456, 0.00461, 0.00464, 0.00469, 0.00478, 0.00492, 0.00516", \
            "0.00491, 0.00495, 0.00498, 0.00503, 0.00512, 0.00526, 0.00550", \
            "0.00559, 0.00564, 0.00567, 0.00572, 0.00581, 0.00595, 0.00619", \
            "0.00696, 0.00700, 0.00704, 0.00709, 0.00717, 0.00732, 0.00756" );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00412, 0.00417, 0.00420, 0.00425, 0.00433, 0.00448, 0.00472", \
            "0.00420, 0.00424, 0.00427, 0.00433, 0.00441, 0.00456, 0.00480", \
            "0.00428, 0.00432, 0.00435, 0.00440, 0.00449, 0.00463, 0.00487", \
            "0.00443, 0.00448, 0.00451, 0.00456, 0.00465, 0.00479, 0.00503", \
            "0.00474, 0.00479, 0.00482, 0.00487, 0.00496, 0.00510, 0.00534", \
            "0.00537, 0.00541, 0.00544, 0.00549, 0.00558, 0.00572, 0.00596", \
            "0.00661, 0.00665, 0.00669, 0.00674, 0.00682, 0.00697, 0.00721" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00432, 0.00437, 0.00440, 0.00445, 0.00454, 0.00468, 0.00492", \
            "0.00441, 0.00445, 0.00448, 0.00454, 0.00462, 0.00477, 0.00501", \
            "0.00449, 0.00454, 0.00457, 0.00462, 0.00471, 0.00485, 0.00509", \
            "0.00466, 0.00471, 0.00474, 0.00479, 0.00488, 0.00502, 0.00526", \
            "0.00501, 0.00505, 0.00508, 0.00513, 0.00522, 0.00536, 0.00560", \
            "0.00569, 0.00574, 0.00577, 0.00582, 0.00591, 0.00605, 0.00629", \
            "0.00706, 0.00710, 0.00714, 0.00719, 0.00727, 0.00742, 0.00766" );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(A0 * !A1)";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00603, 0.00607, 0.00611, 0.00616, 0.00624, 0.00639, 0.00663", \
            "0.00615, 0.00619, 0.00622, 0.00627, 0.00636, 0.00650, 0.00674", \
            "0.00626, 0.00631, 0.00634, 0.00639, 0.00648, 0.00662, 0.00686", \
            "0.00650, 0.00654, 0.00657, 0.00662, 0.00671, 0.00685, 0.00709", \
            "0.00696, 0.00701, 0.00704, 0.00709, 0.00718, 0.00732, 0.00756", \
            "0.00790, 0.00794, 0.00797, 0.00802, 0.00811, 0.00825, 0.00849", \
            "0.00976, 0.00981, 0.00984, 0.00989, 0.00998, 0.01012, 0.01036" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00623, 0.00628, 0.00631, 0.00636, 0.00645, 0.00659, 0.00683", \
            "0.00636, 0.00640, 0.00643, 0.00648, 0.00657, 0.00671, 0.00695", \
            "0.00648, 0.00653, 0.00656, 0.00661, 0.00669, 0.00684, 0.00708", \
            "0.00673, 0.00677, 0.00681, 0.00686, 0.00694, 0.00709, 0.00733", \
            "0.00723, 0.00727, 0.00730, 0.00735, 0.00744, 0.00759, 0.00783", \
            "0.00822, 0.00827, 0.00830, 0.00835, 0.00844, 0.00858, 0.00882", \
            "0.01021, 0.01026, 0.01029, 0.01034, 0.01043, 0.01057, 0.01081" );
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
    cell_leakage_power : 268;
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
            "0.07948, 0.19595, 0.27290, 0.39588, 0.58989, 0.88005, 1.27149", \
            "0.10132, 0.21779, 0.29474, 0.41772, 0.61173, 0.90189, 1.29333", \
            "0.12299, 0.23947, 0.31641, 0.43939, 0.63340, 0.92356, 1.31500", \
            "0.16650, 0.28298, 0.35992, 0.48291, 0.67691, 0.96707, 1.35851", \
            "0.25369, 0.37017, 0.44712, 0.57010, 0.76410, 1.05426, 1.44570", \
            "0.42791, 0.54439, 0.62133, 0.74431, 0.93832, 1.22848, 1.61992", \
            "0.77634, 0.89282, 0.96976, 1.09275, 1.28675, 1.57691, 1.96835" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.05860, 0.28239, 0.43004, 0.66569, 1.03642, 1.58794, 2.32282", \
            "0.10540, 0.32919, 0.47684, 0.71249, 1.08322, 1.63474, 2.36962", \
            "0.15184, 0.37563, 0.52328, 0.75893, 1.12966, 1.68118, 2.41606", \
            "0.24508, 0.46887, 0.61652, 0.85217, 1.22290, 1.77442, 2.50930", \
            "0.43192, 0.65571, 0.80336, 1.03901, 1.40974, 1.96126, 2.69614", \
            "0.80524, 1.02903, 1.17668, 1.41233, 1.78306, 2.33458, 3.06946", \
            "1.55188, 1.77567, 1.92332, 2.15897, 2.52970, 3.08122, 3.81610" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.08209, 0.18457, 0.25197, 0.35918, 0.52676, 0.77288, 1.09093", \
            "0.10237, 0.20485, 0.27225, 0.37946, 0.54704, 0.79316, 1.11121", \
            "0.12250, 0.22497, 0.29237, 0.39958, 0.56716, 0.81328, 1.13133", \
            "0.16290, 0.26537, 0.33278, 0.43998, 0.60756, 0.85369, 1.17173", \
            "0.24387, 0.34634, 0.41374, 0.52095, 0.68853, 0.93465, 1.25270", \
            "0.40564, 0.50811, 0.57551, 0.68272, 0.85030, 1.09642, 1.41447", \
            "0.72918, 0.83165, 0.89906, 1.00626, 1.17384, 1.41997, 1.73801" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.06463, 0.24210, 0.35819, 0.54164, 0.82496, 1.23080, 1.72290", \
            "0.11143, 0.28890, 0.40499, 0.58844, 0.87176, 1.27760, 1.76970", \
            "0.15787, 0.33534, 0.45143, 0.63488, 0.91820, 1.32404, 1.81614", \
            "0.25111, 0.42858, 0.54467, 0.72812, 1.01144, 1.41728, 1.90938", \
            "0.43795, 0.61542, 0.73151, 0.91496, 1.19828, 1.60412, 2.09622", \
            "0.81127, 0.98874, 1.10483, 1.28828, 1.57160, 1.97744, 2.46954", \
            "1.55791, 1.73538, 1.85147, 2.03492, 2.31824, 2.72408, 3.21618" );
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
            "0.09585, 0.21233, 0.28927, 0.41225, 0.60626, 0.89642, 1.28786", \
            "0.11925, 0.23573, 0.31267, 0.43565, 0.62966, 0.91982, 1.31126", \
            "0.14247, 0.25895, 0.33589, 0.45887, 0.65288, 0.94304, 1.33448", \
            "0.18909, 0.30557, 0.38251, 0.50549, 0.69950, 0.98966, 1.38110", \
            "0.28251, 0.39899, 0.47593, 0.59891, 0.79292, 1.08308, 1.47452", \
            "0.46917, 0.58565, 0.66259, 0.78557, 0.97958, 1.26974, 1.66118", \
            "0.84249, 0.95897, 1.03591, 1.15889, 1.35290, 1.64306, 2.03450" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.05860, 0.28239, 0.43004, 0.66569, 1.03642, 1.58794, 2.32282", \
            "0.10540, 0.32919, 0.47684, 0.71249, 1.08322, 1.63474, 2.36962", \
            "0.15184, 0.37563, 0.52328, 0.75893, 1.12966, 1.68118, 2.41606", \
            "0.24508, 0.46887, 0.61652, 0.85217, 1.22290, 1.77442, 2.50930", \
            "0.43192, 0.65571, 0.80336, 1.03901, 1.40974, 1.96126, 2.69614", \
            "0.80524, 1.02903, 1.17668, 1.41233, 1.78306, 2.33458, 3.06946", \
            "1.55188, 1.77567, 1.92332, 2.15897, 2.52970, 3.08122, 3.81610" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.09749, 0.20454, 0.27507, 0.38743, 0.56365, 0.82418, 1.16622", \
            "0.12011, 0.22716, 0.29769, 0.41005, 0.58627, 0.84680, 1.18884", \
            "0.14256, 0.24961, 0.32013, 0.43250, 0.60872, 0.86924, 1.21129", \
            "0.18762, 0.29468, 0.36520, 0.47757, 0.65379, 0.91431, 1.25636", \
            "0.27793, 0.38498, 0.45551, 0.56787, 0.74409, 1.00462, 1.34666", \
            "0.45837, 0.56542, 0.63594, 0.74831, 0.92453, 1.18505, 1.52710", \
            "0.81924, 0.92630, 0.99682, 1.10919, 1.28541, 1.54593, 1.88798" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.06463, 0.24210, 0.35819, 0.54164, 0.82496, 1.23080, 1.72290", \
            "0.11143, 0.28890, 0.40499, 0.58844, 0.87176, 1.27760, 1.76970", \
            "0.15787, 0.33534, 0.45143, 0.63488, 0.91820, 1.32404, 1.81614", \
            "0.25111, 0.42858, 0.54467, 0.72812, 1.01144, 1.41728, 1.90938", \
            "0.43795, 0.61542, 0.73151, 0.91496, 1.19828, 1.60412, 2.09622", \
            "0.81127, 0.98874, 1.10483, 1.28828, 1.57160, 1.97744, 2.46954", \
            "1.55791, 1.73538, 1.85147, 2.03492, 2.31824, 2.72408, 3.21618" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00343, 0.00352, 0.00359, 0.00369, 0.00386, 0.00415, 0.00463", \
            "0.00352, 0.00361, 0.00367, 0.00377, 0.00395, 0.00424, 0.00472", \
            "0.00360, 0.00369, 0.00376, 0.00386, 0.00403, 0.00432, 0.00480", \
            "0.00377, 0.00386, 0.00393, 0.00403, 0.00420, 0.00449, 0.00497", \
            "0.00412, 0.00421, 0.00427, 0.00437, 0.00455, 0.00483, 0.00531", \
            "0.00480, 0.00489, 0.00495, 0.00506, 0.00523, 0.00552, 0.00600", \
            "0.00617, 0.00626, 0.00632, 0.00643, 0.00660, 0.00689, 0.00737" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.00354, 0.00363, 0.00369, 0.00379, 0.00397, 0.00425, 0.00473", \
            "0.00361, 0.00371, 0.00377, 0.00387, 0.00404, 0.00433, 0.00481", \
            "0.00369, 0.00378, 0.00384, 0.00395, 0.00412, 0.00441, 0.00489", \
            "0.00385, 0.00394, 0.00400, 0.00410, 0.00428, 0.00456, 0.00504", \
            "0.00416, 0.00425, 0.00431, 0.00441, 0.00459, 0.00488, 0.00536", \
            "0.00478, 0.00487, 0.00493, 0.00504, 0.00521, 0.00550, 0.00598", \
            "0.00602, 0.00612, 0.00618, 0.00628, 0.00645, 0.00674, 0.00722" );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00503, 0.00512, 0.00519, 0.00529, 0.00546, 0.00575, 0.00623", \
            "0.00513, 0.00522, 0.00528, 0.00538, 0.00556, 0.00584, 0.00632", \
            "0.00522, 0.00531, 0.00537, 0.00548, 0.00565, 0.00594, 0.00642", \
            "0.00541, 0.00550, 0.00556, 0.00566, 0.00584, 0.00612, 0.00660", \
            "0.00578, 0.00587, 0.00593, 0.00604, 0.00621, 0.00650, 0.00698", \
            "0.00653, 0.00662, 0.00668, 0.00678, 0.00696, 0.00724, 0.00772", \
            "0.00802, 0.00811, 0.00817, 0.00828, 0.00845, 0.00874, 0.00922" );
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
    cell_leakage_power : 240.424;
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
            "0.06948, 0.18595, 0.26290, 0.38588, 0.57989, 0.87005, 1.26149", \
            "0.09132, 0.20779, 0.28474, 0.40772, 0.60173, 0.89189, 1.28333", \
            "0.11299, 0.22947, 0.30641, 0.42939, 0.62340, 0.91356, 1.30500", \
            "0.15650, 0.27298, 0.34992, 0.47291, 0.66691, 0.95707, 1.34851", \
            "0.24369, 0.36017, 0.43712, 0.56010, 0.75410, 1.04426, 1.43570", \
            "0.41791, 0.53439, 0.61133, 0.73431, 0.92832, 1.21848, 1.60992", \
            "0.76634, 0.88282, 0.95976, 1.08275, 1.27675, 1.56691, 1.95835" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.05860, 0.28239, 0.43004, 0.66569, 1.03642, 1.58794, 2.32282", \
            "0.10540, 0.32919, 0.47684, 0.71249, 1.08322, 1.63474, 2.36962", \
            "0.15184, 0.37563, 0.52328, 0.75893, 1.12966, 1.68118, 2.41606", \
            "0.24508, 0.46887, 0.61652, 0.85217, 1.22290, 1.77442, 2.50930", \
            "0.43192, 0.65571, 0.80336, 1.03901, 1.40974, 1.96126, 2.69614", \
            "0.80524, 1.02903, 1.17668, 1.41233, 1.78306, 2.33458, 3.06946", \
            "1.55188, 1.77567, 1.92332, 2.15897, 2.52970, 3.08122, 3.81610" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.07209, 0.17457, 0.24197, 0.34918, 0.51676, 0.76288, 1.08093", \
            "0.09237, 0.19485, 0.26225, 0.36946, 0.53704, 0.78316, 1.10121", \
            "0.11250, 0.21497, 0.28237, 0.38958, 0.55716, 0.80328, 1.12133", \
            "0.15290, 0.25537, 0.32278, 0.42998, 0.59756, 0.84369, 1.16173", \
            "0.23387, 0.33634, 0.40374, 0.51095, 0.67853, 0.92465, 1.24270", \
            "0.39564, 0.49811, 0.56551, 0.67272, 0.84030, 1.08642, 1.40447", \
            "0.71918, 0.82165, 0.88906, 0.99626, 1.16384, 1.40997, 1.72801" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.06463, 0.24210, 0.35819, 0.54164, 0.82496, 1.23080, 1.72290", \
            "0.11143, 0.28890, 0.40499, 0.58844, 0.87176, 1.27760, 1.76970", \
            "0.15787, 0.33534, 0.45143, 0.63488, 0.91820, 1.32404, 1.81614", \
            "0.25111, 0.42858, 0.54467, 0.72812, 1.01144, 1.41728, 1.90938", \
            "0.43795, 0.61542, 0.73151, 0.91496, 1.19828, 1.60412, 2.09622", \
            "0.81127, 0.98874, 1.10483, 1.28828, 1.57160, 1.97744, 2.46954", \
            "1.55791, 1.73538, 1.85147, 2.03492, 2.31824, 2.72408, 3.21618" );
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
            "0.08385, 0.20033, 0.27727, 0.40025, 0.59426, 0.88442, 1.27586", \
            "0.10725, 0.22373, 0.30067, 0.42365, 0.61766, 0.90782, 1.29926", \
            "0.13047, 0.24695, 0.32389, 0.44687, 0.64088, 0.93104, 1.32248", \
            "0.17709, 0.29357, 0.37051, 0.49349, 0.68750, 0.97766, 1.36910", \
            "0.27051, 0.38699, 0.46393, 0.58691, 0.78092, 1.07108, 1.46252", \
            "0.45717, 0.57365, 0.65059, 0.77357, 0.96758, 1.25774, 1.64918", \
            "0.83049, 0.94697, 1.02391, 1.14689, 1.34090, 1.63106, 2.02250" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.05860, 0.28239, 0.43004, 0.66569, 1.03642, 1.58794, 2.32282", \
            "0.10540, 0.32919, 0.47684, 0.71249, 1.08322, 1.63474, 2.36962", \
            "0.15184, 0.37563, 0.52328, 0.75893, 1.12966, 1.68118, 2.41606", \
            "0.24508, 0.46887, 0.61652, 0.85217, 1.22290, 1.77442, 2.50930", \
            "0.43192, 0.65571, 0.80336, 1.03901, 1.40974, 1.96126, 2.69614", \
            "0.80524, 1.02903, 1.17668, 1.41233, 1.78306, 2.33458, 3.06946", \
            "1.55188, 1.77567, 1.92332, 2.15897, 2.52970, 3.08122, 3.81610" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00243, 0.00252, 0.00259, 0.00269, 0.00286, 0.00315, 0.00363", \
            "0.00252, 0.00261, 0.00267, 0.00277, 0.00295, 0.00324, 0.00372", \
            "0.00260, 0.00269, 0.00276, 0.00286, 0.00303, 0.00332, 0.00380", \
            "0.00277, 0.00286, 0.00293, 0.00303, 0.00320, 0.00349, 0.00397", \
            "0.00312, 0.00321, 0.00327, 0.00337, 0.00355, 0.00383, 0.00431", \
            "0.00380, 0.00389, 0.00395, 0.00406, 0.00423, 0.00452, 0.00500", \
            "0.00517, 0.00526, 0.00532, 0.00543, 0.00560, 0.00589, 0.00637" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.00254, 0.00263, 0.00269, 0.00279, 0.00297, 0.00325, 0.00373", \
            "0.00261, 0.00271, 0.00277, 0.00287, 0.00304, 0.00333, 0.00381", \
            "0.00269, 0.00278, 0.00284, 0.00295, 0.00312, 0.00341, 0.00389", \
            "0.00285, 0.00294, 0.00300, 0.00310, 0.00328, 0.00356, 0.00404", \
            "0.00316, 0.00325, 0.00331, 0.00341, 0.00359, 0.00388, 0.00436", \
            "0.00378, 0.00387, 0.00393, 0.00404, 0.00421, 0.00450, 0.00498", \
            "0.00502, 0.00512, 0.00518, 0.00528, 0.00545, 0.00574, 0.00622" );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.00503, 0.00512, 0.00519, 0.00529, 0.00546, 0.00575, 0.00623", \
            "0.00513, 0.00522, 0.00528, 0.00538, 0.00556, 0.00584, 0.00632", \
            "0.00522, 0.00531, 0.00537, 0.00548, 0.00565, 0.00594, 0.00642", \
            "0.00541, 0.00550, 0.00556, 0.00566, 0.00584, 0.00612, 0.00660", \
            "0.00578, 0.00587, 0.00593, 0.00604, 0.00621, 0.00650, 0.00698", \
            "0.00653, 0.00662, 0.00668, 0.00678, 0.00696, 0.00724, 0.00772", \
            "0.00802, 0.00811, 0.00817, 0.00828, 0.00845, 0.00874, 0.00922" );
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
