/* MUX2I_X1 D0 to Y at tt with the rise and fall tables swapped: the value at slew 0.174 ns and load
   0.039 pF of each rise table is the fall value of the deck mux2i_d0.sp, and the other way round */
library (swapped_edge) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174, 0.3294");
    index_2 ("0.0234, 0.039, 0.0648");
  }
  cell (MUX2I_X1) {
    pin (Y) {
      direction : output;
      function : "(!S&!D0) | (S&!D1)";
      timing () {
        related_pin : "D0";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!S";
        cell_rise (delay_3x3) {
          values ( \
            "0.2007, 0.2303, 0.2781", \
            "0.2245, 0.2566, 0.3054", \
            "0.2671, 0.3018, 0.3527" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.1622, 0.2204, 0.3151", \
            "0.1803, 0.2395, 0.3330", \
            "0.2248, 0.2810, 0.3751" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.2510, 0.2868, 0.3455", \
            "0.2817, 0.3216, 0.3811", \
            "0.3345, 0.3768, 0.4420" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.2371, 0.3228, 0.4617", \
            "0.2598, 0.3503, 0.4869", \
            "0.3202, 0.4064, 0.5461" \
          );
        }
      }
      timing () {
        related_pin : "D1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "S";
        cell_rise (delay_3x3) {
          values ( \
            "0.2510, 0.2868, 0.3455", \
            "0.2817, 0.3216, 0.3811", \
            "0.3345, 0.3768, 0.4420" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.2007, 0.2303, 0.2781", \
            "0.2245, 0.2566, 0.3054", \
            "0.2671, 0.3018, 0.3527" \
          );
        }
      }
    }
  }
}
