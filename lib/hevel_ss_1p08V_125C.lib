/* hevel_ss_1p08V_125C: written by python -m hevel.characterise; do not edit */
library (hevel_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (hevel_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : hevel_ss_1p08V_125C;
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
    cell_leakage_power : 5560.42;
    leakage_power () {
      value : 4799.67;
      when : "!CCLK&!D0&!D1&!D2&!Q0&!Q1&!Q2";
    }
    leakage_power () {
      value : 6017.75;
      when : "CCLK&D0&D1&D2&Q0&Q1&Q2";
    }
    leakage_power () {
      value : 5863.85;
      when : "!CCLK&D0&D1&D2&!Q0&!Q1&!Q2";
    }
    pin (CCLK) {
      direction : input;
      clock : true;
      capacitance : 0.00567485;
      rise_capacitance : 0.00567279;
      fall_capacitance : 0.00567485;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.1875, 0.3625");
        }
        fall_constraint (pulse_template) {
          values ("0.2, 0.375");
        }
      }
      internal_power () {
        rise_power (passive_template) {
          values ("0.017381, 0.0174187, 0.0167791, 0.017538");
        }
        fall_power (passive_template) {
          values ("0.023919, 0.0235134, 0.0233918, 0.0241955");
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00286543;
      rise_capacitance : 0.00286543;
      fall_capacitance : 0.00279727;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.1375, 0.05", \
            "0.2375, 0.15" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.25, 0.275", \
            "0.35, 0.375" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.05, 0", \
            "-0.1375, -0.0875" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.0125, 0.0875", \
            "-0.1125, 0" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00114396, -0.00105475, -0.00118079, -0.00118649");
        }
        fall_power (passive_template) {
          values ("0.00117996, 0.00116268, 0.00116659, 0.00117098");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.00812667, 0.00804048, 0.00793106, 0.00798899");
        }
        fall_power (passive_template) {
          values ("0.010705, 0.0105765, 0.0105066, 0.010589");
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00286543;
      rise_capacitance : 0.00286543;
      fall_capacitance : 0.00279727;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.1375, 0.05", \
            "0.2375, 0.15" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.25, 0.275", \
            "0.35, 0.375" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.05, 0", \
            "-0.1375, -0.0875" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.0125, 0.0875", \
            "-0.1125, 0" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00114103, -0.00116058, -0.00117201, -0.00117283");
        }
        fall_power (passive_template) {
          values ("0.00117788, 0.00110059, 0.00116936, 0.00117585");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.00812667, 0.00804048, 0.00793106, 0.00798899");
        }
        fall_power (passive_template) {
          values ("0.010705, 0.0105765, 0.0105066, 0.010589");
        }
      }
    }
    pin (D2) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00286543;
      rise_capacitance : 0.00286543;
      fall_capacitance : 0.00279727;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.1375, 0.05", \
            "0.2375, 0.15" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.25, 0.275", \
            "0.35, 0.375" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.05, 0", \
            "-0.1375, -0.0875" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.0125, 0.0875", \
            "-0.1125, 0" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00114263, -0.00115831, -0.00117079, -0.00117664");
        }
        fall_power (passive_template) {
          values ("0.00118108, 0.00116751, 0.00117131, 0.00117531");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.00812667, 0.00804048, 0.00793106, 0.00798899");
        }
        fall_power (passive_template) {
          values ("0.010705, 0.0105765, 0.0105066, 0.010589");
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
            "0.291407, 0.321686, 0.383126, 0.50302", \
            "0.328085, 0.358261, 0.419766, 0.539688", \
            "0.406726, 0.436982, 0.498516, 0.618454", \
            "0.526045, 0.556341, 0.617796, 0.737598" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0483785, 0.0791276, 0.15638, 0.323042", \
            "0.0484295, 0.0791114, 0.15641, 0.32281", \
            "0.0484306, 0.0791595, 0.156436, 0.323024", \
            "0.0485944, 0.0792686, 0.156425, 0.323352" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.242027, 0.270192, 0.31638, 0.389013", \
            "0.27747, 0.305612, 0.351826, 0.424336", \
            "0.353649, 0.381761, 0.42797, 0.500586", \
            "0.474588, 0.502838, 0.54924, 0.622052" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0551877, 0.0726073, 0.109995, 0.184597", \
            "0.0553289, 0.0726267, 0.110027, 0.184685", \
            "0.0554209, 0.0727371, 0.110151, 0.184773", \
            "0.0566825, 0.073748, 0.110905, 0.185281" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0105952, 0.0107285, 0.0108078, 0.0107426", \
            "0.0104649, 0.0106873, 0.0107427, 0.0104276", \
            "0.0106429, 0.0107592, 0.0108349, 0.0107759", \
            "0.010609, 0.010749, 0.0108079, 0.0106943" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0097634, 0.00994627, 0.0102083, 0.0103578", \
            "0.00956358, 0.00984123, 0.0100745, 0.00997417", \
            "0.00962127, 0.00978097, 0.0100232, 0.0101748", \
            "0.00958812, 0.00970944, 0.00991795, 0.0100782" \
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
            "0.291407, 0.321686, 0.383126, 0.50302", \
            "0.328085, 0.358261, 0.419766, 0.539688", \
            "0.406726, 0.436982, 0.498516, 0.618454", \
            "0.526045, 0.556341, 0.617796, 0.737598" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0483785, 0.0791276, 0.15638, 0.323042", \
            "0.0484295, 0.0791114, 0.15641, 0.32281", \
            "0.0484306, 0.0791595, 0.156436, 0.323024", \
            "0.0485944, 0.0792686, 0.156425, 0.323352" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.242027, 0.270192, 0.31638, 0.389013", \
            "0.27747, 0.305612, 0.351826, 0.424336", \
            "0.353649, 0.381761, 0.42797, 0.500586", \
            "0.474588, 0.502838, 0.54924, 0.622052" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0551877, 0.0726073, 0.109995, 0.184597", \
            "0.0553289, 0.0726267, 0.110027, 0.184685", \
            "0.0554209, 0.0727371, 0.110151, 0.184773", \
            "0.0566825, 0.073748, 0.110905, 0.185281" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0105952, 0.0107285, 0.0108078, 0.0107426", \
            "0.0104649, 0.0106873, 0.0107427, 0.0104276", \
            "0.0106429, 0.0107592, 0.0108349, 0.0107759", \
            "0.010609, 0.010749, 0.0108079, 0.0106943" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0097634, 0.00994627, 0.0102083, 0.0103578", \
            "0.00956358, 0.00984123, 0.0100745, 0.00997417", \
            "0.00962127, 0.00978097, 0.0100232, 0.0101748", \
            "0.00958812, 0.00970944, 0.00991795, 0.0100782" \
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
            "0.291407, 0.321686, 0.383126, 0.50302", \
            "0.328085, 0.358261, 0.419766, 0.539688", \
            "0.406726, 0.436982, 0.498516, 0.618454", \
            "0.526045, 0.556341, 0.617796, 0.737598" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0483785, 0.0791276, 0.15638, 0.323042", \
            "0.0484295, 0.0791114, 0.15641, 0.32281", \
            "0.0484306, 0.0791595, 0.156436, 0.323024", \
            "0.0485944, 0.0792686, 0.156425, 0.323352" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.242027, 0.270192, 0.31638, 0.389013", \
            "0.27747, 0.305612, 0.351826, 0.424336", \
            "0.353649, 0.381761, 0.42797, 0.500586", \
            "0.474588, 0.502838, 0.54924, 0.622052" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0551877, 0.0726073, 0.109995, 0.184597", \
            "0.0553289, 0.0726267, 0.110027, 0.184685", \
            "0.0554209, 0.0727371, 0.110151, 0.184773", \
            "0.0566825, 0.073748, 0.110905, 0.185281" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0105952, 0.0107285, 0.0108078, 0.0107426", \
            "0.0104649, 0.0106873, 0.0107427, 0.0104276", \
            "0.0106429, 0.0107592, 0.0108349, 0.0107759", \
            "0.010609, 0.010749, 0.0108079, 0.0106943" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0097634, 0.00994627, 0.0102083, 0.0103578", \
            "0.00956358, 0.00984123, 0.0100745, 0.00997417", \
            "0.00962127, 0.00978097, 0.0100232, 0.0101748", \
            "0.00958812, 0.00970944, 0.00991795, 0.0100782" \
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
