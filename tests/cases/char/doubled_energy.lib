/* MUX2I_X1 D0 to Y at ss with rise_power and fall_power twice the values of ixsel_ss.lib, at slews
   0.0966 to 0.3294 ns and loads 0.108 to 0.3 pF */
library (doubled_energy) {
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
            "0.0104137, 0.01036568, 0.01012702", \
            "0.01043778, 0.01040624, 0.01036488", \
            "0.01042918, 0.01044178, 0.01040794" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.00502508, 0.0050762, 0.00500552", \
            "0.00500536, 0.00503204, 0.00508376", \
            "0.00498582, 0.0050171, 0.00504242" \
          );
        }
      }
    }
  }
}
