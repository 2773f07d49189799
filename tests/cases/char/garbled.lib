/* an index line that lacks its closing parenthesis */
library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (MUX2I_X1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "D0";
        timing_type : combinational;
        when : "!S";
        cell_rise (scalar) {
          index_1 ("0.0966, 0.174, 0.3294";
          index_2 ("0.0234, 0.039, 0.0648");
          values ("0.2, 0.25, 0.3", "0.25, 0.3, 0.35", "0.3, 0.35, 0.4");
        }
      }
    }
  }
}
