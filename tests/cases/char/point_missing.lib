/* cell_rise lacks the value at slew 0.174 ns and load 0.0648 pF, cell_fall has no slew 0.174 ns */
library (point_missing) {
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
      timing () {
        related_pin : "D0";
        timing_type : combinational;
        when : "!S";
        cell_rise (delay_3x3) {
          values ( \
            "0.25, 0.28, 0.33", \
            "0.29, 0.32", \
            "0.36, 0.39, 0.44" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0966, 0.3294, 0.6408");
          values ( \
            "0.2, 0.23, 0.27", \
            "0.26, 0.29, 0.33", \
            "0.34, 0.37, 0.41" \
          );
        }
      }
    }
  }
}
