/* Two small cells for the Liberty reader and datasheet tests */
library (tiny_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.011");
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.002, 0.012");
  }
  cell (tiny_reg2) {
    area : 20.5;
    cell_leakage_power : 1500;
    leakage_power () {
      value : 1000;
      when : "!D0&!D1";
    }
    leakage_power () {
      value : 2000;
      when : "D0&D1";
    }
    ff (IQ0, IQN0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CK";
      next_state : "D1";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      internal_power () {
        rise_power (power_2) {
          index_1 ("0.1, 0.3");
          values ("0.010, 0.014");
        }
        fall_power (power_2) {
          index_1 ("0.1, 0.3");
          values ("0.006, 0.008");
        }
      }
      internal_power () {
        when : "D0";
        rise_power (power_2) {
          index_1 ("0.1, 0.3");
          values ("0.5, 0.5");
        }
      }
    }
    pin (D0) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ("0.050, 0.070", \
                  "0.090, 0.110");
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.100, 0.200", \
                  "0.140, 0.240");
        }
        cell_fall (delay_template) {
          values ("0.300, 0.400", \
                  "0.500, 0.600");
        }
      }
    }
  }
}
