/* Liberty whose pin group is never closed */
library (ixsel_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (MUX2I_X1) {
    pin (D0) {
      direction : input;
      capacitance : 0.00253455;
