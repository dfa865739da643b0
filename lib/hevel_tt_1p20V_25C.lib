/* hevel_tt_1p20V_25C: written by python -m hevel.characterise; do not edit */
library (hevel_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (hevel_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : hevel_tt_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.3, 0.8");
    index_2 ("0.001, 0.008, 0.025, 0.06");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3");
    index_2 ("0.0186, 0.3");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.3, 0.8");
    index_2 ("0.001, 0.008, 0.025, 0.06");
  }
  power_lut_template (passive_template) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.1, 0.3, 0.8");
  }
  cell (hevel_cfg3) {
    cell_leakage_power : 1252.53;
    leakage_power () {
      value : 1163.79;
      when : "!CCLK&!D0&!D1&!D2&!Q0&!Q1&!Q2";
    }
    leakage_power () {
      value : 1270.23;
      when : "CCLK&D0&D1&D2&Q0&Q1&Q2";
    }
    leakage_power () {
      value : 1323.58;
      when : "!CCLK&D0&D1&D2&!Q0&!Q1&!Q2";
    }
    pin (CCLK) {
      direction : input;
      clock : true;
      capacitance : 0.00597878;
      rise_capacitance : 0.00597746;
      fall_capacitance : 0.00597878;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.1125, 0.275");
        }
        fall_constraint (pulse_template) {
          values ("0.1375, 0.2875");
        }
      }
      internal_power () {
        rise_power (passive_template) {
          values ("0.0219591, 0.0217295, 0.021707, 0.0242531");
        }
        fall_power (passive_template) {
          values ("0.030411, 0.0299421, 0.030395, 0.033013");
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00303467;
      rise_capacitance : 0.00303467;
      fall_capacitance : 0.00296655;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0875, 0.025", \
            "0.175, 0.1" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.1625, 0.2", \
            "0.25, 0.2875" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, 0", \
            "-0.1, -0.0625" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.0125, 0.075", \
            "-0.0875, 0.0125" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00149668, -0.00135023, -0.00154208, -0.00155149");
        }
        fall_power (passive_template) {
          values ("0.00153283, 0.00151931, 0.00152924, 0.00153616");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.0102416, 0.0100952, 0.0100359, 0.0106197");
        }
        fall_power (passive_template) {
          values ("0.013566, 0.0133841, 0.0133769, 0.0141029");
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00303467;
      rise_capacitance : 0.00303467;
      fall_capacitance : 0.00296655;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0875, 0.025", \
            "0.175, 0.1" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.1625, 0.2", \
            "0.25, 0.2875" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, 0", \
            "-0.1, -0.0625" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.0125, 0.075", \
            "-0.0875, 0.0125" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00149127, -0.00152119, -0.00153518, -0.0015395");
        }
        fall_power (passive_template) {
          values ("0.00152957, 0.00147282, 0.00153213, 0.00154163");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.0102416, 0.0100952, 0.0100359, 0.0106197");
        }
        fall_power (passive_template) {
          values ("0.013566, 0.0133841, 0.0133769, 0.0141029");
        }
      }
    }
    pin (D2) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00303467;
      rise_capacitance : 0.00303467;
      fall_capacitance : 0.00296655;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0875, 0.025", \
            "0.175, 0.1" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.1625, 0.2", \
            "0.25, 0.2875" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, 0", \
            "-0.1, -0.0625" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.0125, 0.075", \
            "-0.0875, 0.0125" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00149314, -0.00152039, -0.00153318, -0.00154251");
        }
        fall_power (passive_template) {
          values ("0.00153437, 0.00152884, 0.00153439, 0.00154019");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.0102416, 0.0100952, 0.0100359, 0.0106197");
        }
        fall_power (passive_template) {
          values ("0.013566, 0.0133841, 0.0133769, 0.0141029");
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CCLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "0.186639, 0.205965, 0.245223, 0.32156", \
            "0.221867, 0.241148, 0.280407, 0.356765", \
            "0.282057, 0.301373, 0.340695, 0.417079", \
            "0.36386, 0.383174, 0.422415, 0.498832" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0321673, 0.0518292, 0.1015, 0.209106", \
            "0.0321458, 0.0518557, 0.101519, 0.209", \
            "0.0321537, 0.051858, 0.101505, 0.209201", \
            "0.0321943, 0.0518764, 0.101542, 0.20901" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.155746, 0.17337, 0.202289, 0.247285", \
            "0.189477, 0.20707, 0.235977, 0.280933", \
            "0.249329, 0.266872, 0.295831, 0.340838", \
            "0.334677, 0.352466, 0.381661, 0.426818" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.035266, 0.0460946, 0.0692533, 0.114848", \
            "0.0351808, 0.0461444, 0.0693053, 0.114895", \
            "0.0354065, 0.046312, 0.0694471, 0.115048", \
            "0.0370291, 0.0477244, 0.0704396, 0.115495" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0134529, 0.0135915, 0.0136977, 0.0135809", \
            "0.0133607, 0.0135046, 0.0135873, 0.0132026", \
            "0.0134773, 0.0135866, 0.0137038, 0.0135958", \
            "0.0133755, 0.0134895, 0.0136492, 0.0136447" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0122242, 0.0124177, 0.0127456, 0.0129539", \
            "0.011982, 0.0121764, 0.0124706, 0.0123996", \
            "0.0120066, 0.0121562, 0.0124588, 0.0126698", \
            "0.0120411, 0.0121284, 0.0123706, 0.0125814" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CCLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "0.186639, 0.205965, 0.245223, 0.32156", \
            "0.221867, 0.241148, 0.280407, 0.356765", \
            "0.282057, 0.301373, 0.340695, 0.417079", \
            "0.36386, 0.383174, 0.422415, 0.498832" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0321673, 0.0518292, 0.1015, 0.209106", \
            "0.0321458, 0.0518557, 0.101519, 0.209", \
            "0.0321537, 0.051858, 0.101505, 0.209201", \
            "0.0321943, 0.0518764, 0.101542, 0.20901" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.155746, 0.17337, 0.202289, 0.247285", \
            "0.189477, 0.20707, 0.235977, 0.280933", \
            "0.249329, 0.266872, 0.295831, 0.340838", \
            "0.334677, 0.352466, 0.381661, 0.426818" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.035266, 0.0460946, 0.0692533, 0.114848", \
            "0.0351808, 0.0461444, 0.0693053, 0.114895", \
            "0.0354065, 0.046312, 0.0694471, 0.115048", \
            "0.0370291, 0.0477244, 0.0704396, 0.115495" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0134529, 0.0135915, 0.0136977, 0.0135809", \
            "0.0133607, 0.0135046, 0.0135873, 0.0132026", \
            "0.0134773, 0.0135866, 0.0137038, 0.0135958", \
            "0.0133755, 0.0134895, 0.0136492, 0.0136447" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0122242, 0.0124177, 0.0127456, 0.0129539", \
            "0.011982, 0.0121764, 0.0124706, 0.0123996", \
            "0.0120066, 0.0121562, 0.0124588, 0.0126698", \
            "0.0120411, 0.0121284, 0.0123706, 0.0125814" \
          );
        }
      }
    }
    pin (Q2) {
      direction : output;
      function : "IQ2";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CCLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "0.186639, 0.205965, 0.245223, 0.32156", \
            "0.221867, 0.241148, 0.280407, 0.356765", \
            "0.282057, 0.301373, 0.340695, 0.417079", \
            "0.36386, 0.383174, 0.422415, 0.498832" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0321673, 0.0518292, 0.1015, 0.209106", \
            "0.0321458, 0.0518557, 0.101519, 0.209", \
            "0.0321537, 0.051858, 0.101505, 0.209201", \
            "0.0321943, 0.0518764, 0.101542, 0.20901" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.155746, 0.17337, 0.202289, 0.247285", \
            "0.189477, 0.20707, 0.235977, 0.280933", \
            "0.249329, 0.266872, 0.295831, 0.340838", \
            "0.334677, 0.352466, 0.381661, 0.426818" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.035266, 0.0460946, 0.0692533, 0.114848", \
            "0.0351808, 0.0461444, 0.0693053, 0.114895", \
            "0.0354065, 0.046312, 0.0694471, 0.115048", \
            "0.0370291, 0.0477244, 0.0704396, 0.115495" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0134529, 0.0135915, 0.0136977, 0.0135809", \
            "0.0133607, 0.0135046, 0.0135873, 0.0132026", \
            "0.0134773, 0.0135866, 0.0137038, 0.0135958", \
            "0.0133755, 0.0134895, 0.0136492, 0.0136447" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0122242, 0.0124177, 0.0127456, 0.0129539", \
            "0.011982, 0.0121764, 0.0124706, 0.0123996", \
            "0.0120066, 0.0121562, 0.0124588, 0.0126698", \
            "0.0120411, 0.0121284, 0.0123706, 0.0125814" \
          );
        }
      }
    }
    ff (IQ0, IQ0N) {
      clocked_on : "CCLK";
      next_state : "D0";
    }
    ff (IQ1, IQ1N) {
      clocked_on : "CCLK";
      next_state : "D1";
    }
    ff (IQ2, IQ2N) {
      clocked_on : "CCLK";
      next_state : "D2";
    }
  }
}
