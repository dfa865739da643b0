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
    cell_leakage_power : 3.91693e+06;
    leakage_power () {
      value : 2.94713e+06;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 5.64633e+06;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 3.15734e+06;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0159882;
      rise_capacitance : 0.0159882;
      fall_capacitance : 0.0159761;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0144936;
      rise_capacitance : 0.0144936;
      fall_capacitance : 0.0144819;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.00483329;
      rise_capacitance : 0.00481354;
      fall_capacitance : 0.00483329;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0138608;
      rise_capacitance : 0.0138608;
      fall_capacitance : 0.0138595;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.005116;
      rise_capacitance : 0.00511461;
      fall_capacitance : 0.005116;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00714852;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.0497388;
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
            "2.84125, 2.86984, 2.92824, 3.04692", \
            "2.87659, 2.90486, 2.96357, 3.08201", \
            "2.94312, 2.97141, 3.03026, 3.1484", \
            "3.03803, 3.06644, 3.12507, 3.24333" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0351572, 0.0623389, 0.14121, 0.310429", \
            "0.0351825, 0.0626416, 0.140801, 0.30995", \
            "0.0352388, 0.0623455, 0.140931, 0.310146", \
            "0.0352674, 0.0628131, 0.140725, 0.309675" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.77246, 2.79455, 2.83063, 2.89345", \
            "2.80394, 2.8261, 2.86213, 2.92496", \
            "2.85073, 2.87284, 2.90892, 2.97182", \
            "2.91196, 2.93409, 2.96992, 3.03295" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0328914, 0.0472002, 0.0819394, 0.158308", \
            "0.0328346, 0.0471276, 0.0816478, 0.158117", \
            "0.0327642, 0.0471904, 0.0818645, 0.158314", \
            "0.0328693, 0.0474294, 0.0818199, 0.158284" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "2.84325, 2.87178, 2.93018, 3.04859", \
            "2.87841, 2.9067, 2.96542, 3.08377", \
            "2.94497, 2.97342, 3.03208, 3.15049", \
            "3.04086, 3.06905, 3.12782, 3.24612" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0352272, 0.0624043, 0.140761, 0.308816", \
            "0.0352788, 0.0623732, 0.141227, 0.31007", \
            "0.0351889, 0.0623295, 0.141192, 0.309464", \
            "0.0352633, 0.0626837, 0.14052, 0.308861" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.77072, 2.79278, 2.82896, 2.8919", \
            "2.80197, 2.82419, 2.86019, 2.92308", \
            "2.84864, 2.87077, 2.90688, 2.96986", \
            "2.91047, 2.93259, 2.96869, 3.03156" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0328803, 0.0474321, 0.0820257, 0.158298", \
            "0.0328563, 0.0472874, 0.0818457, 0.158226", \
            "0.0328864, 0.0472411, 0.0816472, 0.158794", \
            "0.032867, 0.0473958, 0.0818527, 0.158276" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "2.89701, 2.92543, 2.98412, 3.1026", \
            "2.92568, 2.95393, 3.01275, 3.1311", \
            "2.98798, 3.01627, 3.07487, 3.19337", \
            "3.09007, 3.11793, 3.17692, 3.29544" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0351079, 0.0623419, 0.141008, 0.310219", \
            "0.03528, 0.0626543, 0.141102, 0.310229", \
            "0.0352608, 0.0627516, 0.140897, 0.310424", \
            "0.0352485, 0.0623144, 0.140694, 0.310232" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.69191, 2.71402, 2.75007, 2.81284", \
            "2.72707, 2.74922, 2.78526, 2.84797", \
            "2.78452, 2.80658, 2.8427, 2.90555", \
            "2.86176, 2.88389, 2.91995, 2.98284" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.032889, 0.0472382, 0.081644, 0.15857", \
            "0.0328753, 0.0473571, 0.0820084, 0.158534", \
            "0.0327621, 0.0474329, 0.0818918, 0.158265", \
            "0.0327559, 0.0473116, 0.0819971, 0.15874" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "2.93152, 2.95951, 3.01819, 3.13656", \
            "2.95919, 2.98758, 3.04605, 3.16442", \
            "3.02412, 3.05226, 3.11086, 3.22936", \
            "3.13542, 3.16338, 3.22218, 3.3407" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0347788, 0.0622532, 0.140775, 0.309708", \
            "0.0347827, 0.0622586, 0.141061, 0.309101", \
            "0.0348018, 0.062217, 0.140804, 0.310461", \
            "0.0349406, 0.0621788, 0.140957, 0.309149" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.75608, 2.77812, 2.81406, 2.87683", \
            "2.78968, 2.81175, 2.8477, 2.91055", \
            "2.84762, 2.86964, 2.90566, 2.96855", \
            "2.92944, 2.95152, 2.98745, 3.05044" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0326, 0.0470432, 0.0817112, 0.158036", \
            "0.0326432, 0.0472191, 0.0817507, 0.158307", \
            "0.0325021, 0.0470973, 0.0817531, 0.158432", \
            "0.0326307, 0.0471101, 0.0818241, 0.15838" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.904073, 0.932281, 0.990688, 1.10939", \
            "0.939233, 0.967458, 1.02587, 1.14447", \
            "0.997066, 1.0254, 1.0841, 1.20264", \
            "1.07603, 1.10427, 1.16297, 1.28158" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0347647, 0.0622562, 0.140811, 0.309881", \
            "0.0347683, 0.0626027, 0.140886, 0.310631", \
            "0.0348287, 0.062252, 0.141047, 0.309619", \
            "0.0348785, 0.0621599, 0.141028, 0.308868" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.924188, 0.946171, 0.982243, 1.045", \
            "0.952536, 0.974467, 1.0105, 1.07327", \
            "1.01526, 1.03725, 1.07313, 1.13591", \
            "1.11887, 1.14083, 1.17678, 1.23953" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0325846, 0.047036, 0.0817572, 0.158157", \
            "0.0325885, 0.0470308, 0.0816508, 0.158202", \
            "0.0325848, 0.0470034, 0.0816482, 0.158124", \
            "0.032578, 0.0471696, 0.0818622, 0.158233" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.089835, 0.0900698, 0.0902266, 0.0902284", \
            "0.19735, 0.202176, 0.127599, 0.138365", \
            "0.0896586, 0.0898634, 0.0900026, 0.0899978", \
            "0.0919302, 0.0921194, 0.092306, 0.0922792" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0675966, 0.0678617, 0.0680833, 0.068167", \
            "0.0680888, 0.0681069, 0.0674177, 0.0676626", \
            "0.0668271, 0.0671295, 0.0673018, 0.0673952", \
            "0.0691688, 0.069435, 0.0696636, 0.0697434" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.0903306, 0.0905248, 0.0907204, 0.090695", \
            "0.149759, 0.207014, 0.116171, 0.159608", \
            "0.0901514, 0.0903366, 0.0905099, 0.0905026", \
            "0.0924028, 0.0926253, 0.092762, 0.0927756" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.065454, 0.0657183, 0.0659191, 0.0660331", \
            "0.0653352, 0.0663397, 0.065297, 0.0654291", \
            "0.0647039, 0.064969, 0.0651867, 0.0653054", \
            "0.0670475, 0.0673267, 0.067536, 0.0676301" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.0750589, 0.0752759, 0.0754528, 0.0754208", \
            "0.0874139, 0.0902387, 0.0876905, 0.0899257", \
            "0.0749506, 0.0751673, 0.0753771, 0.075326", \
            "0.0756887, 0.075924, 0.0760877, 0.076064" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0530342, 0.0533078, 0.0535077, 0.0535783", \
            "0.0527942, 0.0530835, 0.0533715, 0.0534541", \
            "0.0528872, 0.0531649, 0.0533577, 0.0534464", \
            "0.0540506, 0.054325, 0.0545121, 0.0545911" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.096946, 0.0971435, 0.0973334, 0.097318", \
            "0.0961687, 0.0965783, 0.0965788, 0.0966237", \
            "0.0964707, 0.0966597, 0.0968528, 0.0968356", \
            "0.0978209, 0.0980185, 0.0981644, 0.0981798" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.064412, 0.0646715, 0.0648963, 0.0649873", \
            "0.0435866, 0.055328, 0.0543832, 0.0394167", \
            "0.0637822, 0.0640291, 0.0642661, 0.0643364", \
            "0.0659551, 0.0661987, 0.0664465, 0.0672632" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.0285052, 0.0286563, 0.0287334, 0.0287507", \
            "0.0239343, 0.023044, 0.0227076, 0.0234172", \
            "0.0280253, 0.0281571, 0.0282031, 0.0282535", \
            "0.028897, 0.0290508, 0.0291116, 0.029214" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0357677, 0.0359413, 0.0361314, 0.0362722", \
            "0.0354385, 0.0356074, 0.0358011, 0.0359585", \
            "0.0353367, 0.0355368, 0.0357068, 0.0358568", \
            "0.0358081, 0.0359812, 0.0361619, 0.0363068" \
          );
        }
      }
    }
  }
}
