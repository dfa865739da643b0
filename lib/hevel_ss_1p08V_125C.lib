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
    area : 214.099;
    cell_leakage_power : 5545.81;
    leakage_power () {
      value : 4781.78;
      when : "!CCLK&!D0&!D1&!D2&!Q0&!Q1&!Q2";
    }
    leakage_power () {
      value : 6005.03;
      when : "CCLK&D0&D1&D2&Q0&Q1&Q2";
    }
    leakage_power () {
      value : 5850.62;
      when : "!CCLK&D0&D1&D2&!Q0&!Q1&!Q2";
    }
    pin (CCLK) {
      direction : input;
      clock : true;
      capacitance : 0.00521803;
      rise_capacitance : 0.00521803;
      fall_capacitance : 0.00521016;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.225, 0.4625");
        }
        fall_constraint (pulse_template) {
          values ("0.2875, 0.4625");
        }
      }
      internal_power () {
        rise_power (passive_template) {
          values ("0.0406959, 0.0404362, 0.0395838, 0.0396174");
        }
        fall_power (passive_template) {
          values ("0.0507062, 0.0503203, 0.0498729, 0.0498719");
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00291411;
      rise_capacitance : 0.00291411;
      fall_capacitance : 0.00285482;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0875, 0.0125", \
            "0.2, 0.1125" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.2125, 0.1", \
            "0.3125, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.05, 0.0375", \
            "-0.15, -0.0625" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.075, 0.2", \
            "-0.0375, 0.0875" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00116686, -0.00112769, -0.00120333, -0.00121094");
        }
        fall_power (passive_template) {
          values ("0.00117842, 0.00118697, 0.00119249, 0.00119591");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.00987098, 0.00981946, 0.00974144, 0.00981905");
        }
        fall_power (passive_template) {
          values ("0.0131012, 0.013005, 0.0129602, 0.0130346");
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00297658;
      rise_capacitance : 0.00297658;
      fall_capacitance : 0.00291718;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0875, 0.0125", \
            "0.2, 0.1125" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.2125, 0.1", \
            "0.3125, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.05, 0.0375", \
            "-0.15, -0.0625" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.075, 0.2", \
            "-0.0375, 0.0875" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00122647, -0.00125255, -0.00126378, -0.00126245");
        }
        fall_power (passive_template) {
          values ("0.0012461, 0.00118776, 0.00126791, 0.00127243");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.00987098, 0.00981946, 0.00974144, 0.00981905");
        }
        fall_power (passive_template) {
          values ("0.0131012, 0.013005, 0.0129602, 0.0130346");
        }
      }
    }
    pin (D2) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00297658;
      rise_capacitance : 0.00297658;
      fall_capacitance : 0.00291718;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0875, 0.0125", \
            "0.2, 0.1125" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.225, 0.1", \
            "0.3125, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.05, 0.0375", \
            "-0.15, -0.0625" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.075, 0.2", \
            "-0.0375, 0.0875" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00122448, -0.00124925, -0.0012609, -0.00126398");
        }
        fall_power (passive_template) {
          values ("0.00125544, 0.00126229, 0.00127024, 0.0012718");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.00987098, 0.00981946, 0.00974144, 0.00981905");
        }
        fall_power (passive_template) {
          values ("0.0131012, 0.013005, 0.0129602, 0.0130346");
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
            "0.50108, 0.532052, 0.5942, 0.714389", \
            "0.537325, 0.568391, 0.630488, 0.750662", \
            "0.62453, 0.655595, 0.71775, 0.837879", \
            "0.790546, 0.821551, 0.883706, 1.00382" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0566635, 0.0862457, 0.161748, 0.326798", \
            "0.0565436, 0.086171, 0.161755, 0.326413", \
            "0.0565256, 0.0861426, 0.161739, 0.326753", \
            "0.0567758, 0.0862083, 0.16177, 0.326642" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.287444, 0.314724, 0.360843, 0.433964", \
            "0.324403, 0.351684, 0.397831, 0.470937", \
            "0.412559, 0.43975, 0.48583, 0.558913", \
            "0.576727, 0.604215, 0.650505, 0.723608" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0562362, 0.0745701, 0.112762, 0.18817", \
            "0.0563313, 0.0744368, 0.112691, 0.188138", \
            "0.0562293, 0.074497, 0.112708, 0.188245", \
            "0.0579894, 0.0759851, 0.113486, 0.188518" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0132034, 0.013291, 0.0133482, 0.0132677", \
            "0.0131688, 0.0132226, 0.0132922, 0.012829", \
            "0.0132034, 0.0132883, 0.0133462, 0.0132356", \
            "0.0131555, 0.0132359, 0.0132857, 0.0132076" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0109206, 0.0110764, 0.0112581, 0.0112589", \
            "0.0108839, 0.0110089, 0.0111912, 0.0108302", \
            "0.0108802, 0.0110213, 0.0111874, 0.0112077", \
            "0.0108601, 0.0109665, 0.0111262, 0.0111904" \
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
            "0.501081, 0.532052, 0.5942, 0.71439", \
            "0.537325, 0.568391, 0.630488, 0.750662", \
            "0.62453, 0.655595, 0.71775, 0.837879", \
            "0.790546, 0.821551, 0.883706, 1.00382" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.056663, 0.0862453, 0.161748, 0.326797", \
            "0.056543, 0.0861705, 0.161754, 0.326413", \
            "0.056525, 0.0861421, 0.161739, 0.326752", \
            "0.0567753, 0.0862079, 0.161769, 0.326642" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.287444, 0.314723, 0.360843, 0.433964", \
            "0.324403, 0.351684, 0.39783, 0.470937", \
            "0.412559, 0.43975, 0.48583, 0.558912", \
            "0.576727, 0.604215, 0.650505, 0.723607" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0562358, 0.0745698, 0.112762, 0.18817", \
            "0.0563309, 0.0744365, 0.112691, 0.188138", \
            "0.056229, 0.0744967, 0.112707, 0.188245", \
            "0.057989, 0.0759848, 0.113486, 0.188518" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0132034, 0.013291, 0.0133482, 0.0132677", \
            "0.0131688, 0.0132226, 0.0132922, 0.012829", \
            "0.0132034, 0.0132883, 0.0133462, 0.0132356", \
            "0.0131555, 0.0132359, 0.0132857, 0.0132076" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0109206, 0.0110764, 0.0112581, 0.0112589", \
            "0.0108839, 0.0110089, 0.0111912, 0.0108302", \
            "0.0108802, 0.0110213, 0.0111874, 0.0112077", \
            "0.0108601, 0.0109665, 0.0111262, 0.0111904" \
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
            "0.497325, 0.528057, 0.589997, 0.710097", \
            "0.533565, 0.564379, 0.626292, 0.746331", \
            "0.620771, 0.651591, 0.713522, 0.833543", \
            "0.786805, 0.817577, 0.879496, 0.999593" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0562889, 0.0858347, 0.161485, 0.326828", \
            "0.0563586, 0.0859434, 0.161483, 0.326489", \
            "0.0563739, 0.0859509, 0.161503, 0.326803", \
            "0.0564095, 0.0859829, 0.161532, 0.326307" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.285326, 0.312437, 0.35838, 0.431358", \
            "0.322281, 0.34942, 0.39539, 0.468351", \
            "0.410489, 0.437525, 0.483428, 0.556354", \
            "0.574557, 0.601915, 0.648027, 0.720986" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0559749, 0.0744059, 0.112653, 0.188058", \
            "0.0562828, 0.0743898, 0.112482, 0.188", \
            "0.0561311, 0.0744481, 0.1125, 0.188095", \
            "0.057854, 0.0758899, 0.113377, 0.188487" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0132034, 0.013291, 0.0133482, 0.0132677", \
            "0.0131688, 0.0132226, 0.0132922, 0.012829", \
            "0.0132034, 0.0132883, 0.0133462, 0.0132356", \
            "0.0131555, 0.0132359, 0.0132857, 0.0132076" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0109206, 0.0110764, 0.0112581, 0.0112589", \
            "0.0108839, 0.0110089, 0.0111912, 0.0108302", \
            "0.0108802, 0.0110213, 0.0111874, 0.0112077", \
            "0.0108601, 0.0109665, 0.0111262, 0.0111904" \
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
  cell (hevel_rbuf_1) {
    area : 15.2928;
    cell_leakage_power : 705.191;
    leakage_power () {
      value : 754.415;
      when : "!A";
    }
    leakage_power () {
      value : 655.966;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00340033;
      rise_capacitance : 0.00340033;
      fall_capacitance : 0.0033941;
      max_transition : 0.8;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0684655, 0.0952735, 0.154348, 0.273254", \
            "0.105025, 0.131217, 0.190439, 0.309957", \
            "0.170848, 0.198756, 0.257105, 0.37606", \
            "0.259794, 0.295446, 0.355157, 0.473549" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.023882, 0.0566223, 0.139415, 0.311603", \
            "0.0242231, 0.0569168, 0.13928, 0.309818", \
            "0.0337129, 0.0614537, 0.139945, 0.308155", \
            "0.0555679, 0.0783244, 0.147514, 0.311438" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0859715, 0.106049, 0.140281, 0.202708", \
            "0.121466, 0.141426, 0.175876, 0.238478", \
            "0.198309, 0.220998, 0.257149, 0.319624", \
            "0.309242, 0.339644, 0.383072, 0.448716" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0245916, 0.0406133, 0.0777125, 0.157069", \
            "0.0246825, 0.0406963, 0.0775943, 0.157034", \
            "0.0347697, 0.0485897, 0.0819756, 0.158413", \
            "0.0591565, 0.0729439, 0.101585, 0.169873" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00453058, 0.00484603, 0.00501911, 0.00500137", \
            "0.00424674, 0.00445291, 0.00465422, 0.0047436", \
            "0.00423067, 0.00436964, 0.00439967, 0.0045105", \
            "0.00478464, 0.00480386, 0.00482336, 0.00490149" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00839275, 0.00871755, 0.00888975, 0.00895193", \
            "0.00813584, 0.00839073, 0.00858202, 0.00867662", \
            "0.008184, 0.00832167, 0.0085143, 0.0086592", \
            "0.00881573, 0.00877145, 0.00888486, 0.00900172" \
          );
        }
      }
    }
  }
  cell (hevel_nvl) {
    area : 293.112;
    cell_leakage_power : 3.93355e+06;
    leakage_power () {
      value : 2.96753e+06;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 5.65709e+06;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 3.17604e+06;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0159758;
      rise_capacitance : 0.0159758;
      fall_capacitance : 0.0159612;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0144668;
      rise_capacitance : 0.0144668;
      fall_capacitance : 0.0144497;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.00483336;
      rise_capacitance : 0.00481321;
      fall_capacitance : 0.00483336;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0138456;
      rise_capacitance : 0.0138456;
      fall_capacitance : 0.0138383;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.00511589;
      rise_capacitance : 0.00511589;
      fall_capacitance : 0.00511453;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00714072;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.0497005;
    }
    pin (Y) {
      direction : output;
      function : "(!C1&!C2&!C3&(A|B)) | (!C1&!C2&C3) | (!C1&C2&!C3&!(A|B)) | (!C1&C2&C3&!(A^B)) | (C1&!C2&!C3&(A^B)) | (C1&!C2&C3&!(A&B)) | (C1&C2&C3&A&B)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "2.81826, 2.84648, 2.90516, 3.02353", \
            "2.8534, 2.88167, 2.94016, 3.05867", \
            "2.91968, 2.94782, 3.00636, 3.12483", \
            "3.01436, 3.0426, 3.10117, 3.21983" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0350098, 0.0625519, 0.140976, 0.309224", \
            "0.035006, 0.0625554, 0.140995, 0.310297", \
            "0.0350714, 0.0623401, 0.140997, 0.309383", \
            "0.0350863, 0.0625794, 0.140997, 0.309378" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.76129, 2.78333, 2.81927, 2.88222", \
            "2.79295, 2.81507, 2.85106, 2.91396", \
            "2.83991, 2.86205, 2.89806, 2.96103", \
            "2.90127, 2.92333, 2.95945, 3.02244" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03268, 0.0472095, 0.0815659, 0.158376", \
            "0.0326921, 0.0472067, 0.0815627, 0.158777", \
            "0.0327488, 0.0473206, 0.0815594, 0.158771", \
            "0.0327123, 0.0472413, 0.0817516, 0.158235" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "2.82011, 2.84836, 2.90657, 3.02521", \
            "2.85488, 2.88313, 2.94172, 3.06025", \
            "2.92122, 2.94933, 3.00815, 3.12635", \
            "3.01671, 3.04497, 3.10334, 3.22183" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0351132, 0.0623338, 0.140986, 0.310527", \
            "0.0350849, 0.0625498, 0.140998, 0.309345", \
            "0.0350934, 0.0626878, 0.141174, 0.308584", \
            "0.0350245, 0.0625598, 0.140996, 0.308901" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.75911, 2.78113, 2.81725, 2.88006", \
            "2.79066, 2.81275, 2.84873, 2.91162", \
            "2.83755, 2.85959, 2.89568, 2.95864", \
            "2.89931, 2.92144, 2.95752, 3.02073" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0327585, 0.047204, 0.0819377, 0.158775", \
            "0.0326228, 0.0472483, 0.0816428, 0.15845", \
            "0.0327421, 0.047319, 0.0818705, 0.158271", \
            "0.0327375, 0.0472884, 0.0818706, 0.158594" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "2.874, 2.90217, 2.9608, 3.07929", \
            "2.90257, 2.93065, 2.98927, 3.10777", \
            "2.9647, 2.99311, 3.05175, 3.16999", \
            "3.06638, 3.09433, 3.15301, 3.27129" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0351028, 0.062338, 0.140987, 0.310223", \
            "0.0350838, 0.0625533, 0.1407, 0.310426", \
            "0.0350016, 0.062553, 0.141169, 0.310406", \
            "0.0351158, 0.0623796, 0.140909, 0.310413" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.6812, 2.70331, 2.73931, 2.80209", \
            "2.71665, 2.73876, 2.77463, 2.83761", \
            "2.77438, 2.79639, 2.83251, 2.89542", \
            "2.85166, 2.87388, 2.90987, 2.97302" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0327144, 0.0470884, 0.0817402, 0.158407", \
            "0.0326235, 0.0472251, 0.0817356, 0.158417", \
            "0.0327487, 0.0472002, 0.0818752, 0.158745", \
            "0.0327531, 0.0471553, 0.081555, 0.158772" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "2.90733, 2.93552, 2.99408, 3.11253", \
            "2.93549, 2.96364, 3.02242, 3.14041", \
            "2.99993, 3.02809, 3.08672, 3.20488", \
            "3.1107, 3.13889, 3.19776, 3.31609" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0346379, 0.0622031, 0.14096, 0.309504", \
            "0.0347494, 0.0622421, 0.140933, 0.310456", \
            "0.0347596, 0.0621829, 0.140957, 0.310191", \
            "0.0347922, 0.062223, 0.141023, 0.308822" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.7431, 2.76517, 2.80111, 2.8637", \
            "2.77695, 2.79899, 2.83497, 2.89771", \
            "2.83515, 2.85725, 2.89304, 2.95595", \
            "2.91702, 2.93903, 2.97503, 3.03798" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0325205, 0.0470538, 0.0816122, 0.158193", \
            "0.0325215, 0.0471139, 0.0817828, 0.158177", \
            "0.0325125, 0.0468142, 0.0816321, 0.158302", \
            "0.0324896, 0.0470975, 0.0816904, 0.158298" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.893573, 0.921681, 0.980178, 1.0988", \
            "0.928716, 0.956827, 1.01532, 1.13393", \
            "0.986736, 1.01485, 1.07354, 1.19211", \
            "1.06545, 1.09384, 1.15239, 1.27107" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0346543, 0.0622069, 0.140917, 0.309741", \
            "0.0346549, 0.0621147, 0.140943, 0.309753", \
            "0.0346628, 0.06226, 0.140969, 0.308614", \
            "0.0347005, 0.06251, 0.141029, 0.310698" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.915602, 0.937493, 0.973482, 1.03628", \
            "0.943887, 0.965816, 1.00176, 1.06453", \
            "1.00653, 1.02842, 1.06442, 1.12712", \
            "1.11022, 1.13207, 1.16798, 1.23065" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0324454, 0.0470455, 0.0815534, 0.158475", \
            "0.0324429, 0.0468961, 0.081551, 0.15817", \
            "0.0324312, 0.0469062, 0.0817467, 0.15818", \
            "0.0324111, 0.046806, 0.0815673, 0.158203" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0895272, 0.0897444, 0.0899228, 0.0898816", \
            "0.15685, 0.133685, 0.111172, 0.139863", \
            "0.0893496, 0.0895291, 0.089703, 0.0896907", \
            "0.0916161, 0.0918039, 0.0919547, 0.091964" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0672925, 0.0675554, 0.0677795, 0.0678608", \
            "0.0665771, 0.0671829, 0.0670234, 0.0671011", \
            "0.0665175, 0.0667829, 0.0670036, 0.0670913", \
            "0.0688712, 0.0691517, 0.0693747, 0.0694511" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.089986, 0.0901754, 0.0903665, 0.0903669", \
            "0.141617, 0.139414, 0.117648, 0.242199", \
            "0.0898076, 0.0899998, 0.0901935, 0.0901417", \
            "0.0920619, 0.0922759, 0.0924525, 0.092297" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0651383, 0.0654213, 0.0656151, 0.065717", \
            "0.0649182, 0.0651442, 0.0649301, 0.0650724", \
            "0.0643937, 0.064675, 0.0648848, 0.0649817", \
            "0.0667587, 0.0669898, 0.0672388, 0.0673338" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.074781, 0.0750066, 0.0752093, 0.0751449", \
            "0.0852808, 0.0828614, 0.0831742, 0.0862763", \
            "0.0746756, 0.0748864, 0.0750992, 0.0750294", \
            "0.07545, 0.0756526, 0.0758519, 0.0757341" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0528192, 0.0531013, 0.0532851, 0.0533669", \
            "0.052678, 0.0528537, 0.0531045, 0.0532065", \
            "0.052676, 0.0529474, 0.0531415, 0.0532158", \
            "0.0538266, 0.0541064, 0.0543042, 0.0543898" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.0965849, 0.0967666, 0.0969325, 0.0969547", \
            "0.0957735, 0.0956565, 0.0962726, 0.0963682", \
            "0.0960952, 0.0963136, 0.0964267, 0.0964697", \
            "0.0974553, 0.0976541, 0.0977867, 0.0977869" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0640781, 0.0643478, 0.0645727, 0.0646575", \
            "0.0458492, 0.054129, 0.0426453, 0.0477212", \
            "0.0634601, 0.0637437, 0.0639385, 0.0640264", \
            "0.0656642, 0.0661212, 0.0679108, 0.0673658" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.0283806, 0.0285212, 0.0285985, 0.0286139", \
            "0.0247803, 0.0227134, 0.0242363, 0.0219745", \
            "0.0278874, 0.0280342, 0.0281034, 0.028137", \
            "0.0288017, 0.028985, 0.0294472, 0.0290771" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.035688, 0.035848, 0.0360377, 0.0361831", \
            "0.0353443, 0.035509, 0.0357259, 0.035848", \
            "0.0352517, 0.0354249, 0.0356253, 0.035764", \
            "0.0357138, 0.0358813, 0.0360751, 0.0362188" \
          );
        }
      }
    }
  }
}
