/* MUX2I_X1 D0 to Y at ss with rise_power and fall_power swapped: each table holds the values of
   ixsel_ss.lib for the other edge of Y, at slews 0.0966 to 0.3294 ns and loads 0.108 to 0.3 pF */
library (swapped_energy) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174, 0.3294");
    index_2 ("0.108, 0.18, 0.3");
  }
  cell (MUX2I_X1) {
    pin (Y) {
      direction : output;
      function : "!((S&D1)|(!S&D0))";
      internal_power () {
        related_pin : "D0";
        when : "!S";
        rise_power (energy_3x3) {
          values ( \
            "0.00251254, 0.0025381, 0.00250276", \
            "0.00250268, 0.00251602, 0.00254188", \
            "0.00249291, 0.00250855, 0.00252121" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.00520685, 0.00518284, 0.00506351", \
            "0.00521889, 0.00520312, 0.00518244", \
            "0.00521459, 0.00522089, 0.00520397" \
          );
        }
      }
    }
  }
}
