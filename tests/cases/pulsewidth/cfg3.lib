/* hevel_cfg3's clock pin alone, with least pulse widths that the tests set */
library (pulse_tt) {
  time_unit : "1ns";
  lu_table_template (pulse_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186");
  }
  cell (hevel_cfg3) {
    pin (CCLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CCLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("HIGH");
        }
        fall_constraint (pulse_template) {
          values ("LOW");
        }
      }
    }
  }
}
