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
    area : 326.246;
    cell_leakage_power : 4.424e+06;
    leakage_power () {
      value : 3.70612e+06;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 6.37547e+06;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 3.19041e+06;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0162956;
      rise_capacitance : 0.0162956;
      fall_capacitance : 0.0162832;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.014808;
      rise_capacitance : 0.014808;
      fall_capacitance : 0.0147916;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.00483496;
      rise_capacitance : 0.00481355;
      fall_capacitance : 0.00483496;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0141124;
      rise_capacitance : 0.0141099;
      fall_capacitance : 0.0141124;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.00511768;
      rise_capacitance : 0.00511566;
      fall_capacitance : 0.00511768;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00773388;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.0503737;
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
            "3.75422, 3.78386, 3.8424, 3.96099", \
            "3.79011, 3.81945, 3.87803, 3.99621", \
            "3.85765, 3.88721, 3.94571, 4.06385", \
            "3.95493, 3.98428, 4.04291, 4.16126" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0388818, 0.0652997, 0.141589, 0.310897", \
            "0.0389307, 0.065351, 0.141595, 0.311334", \
            "0.0389341, 0.0653461, 0.141556, 0.311338", \
            "0.0392333, 0.0653606, 0.141608, 0.311326" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.75819, 3.78067, 3.81684, 3.87962", \
            "3.78966, 3.81205, 3.84828, 3.91121", \
            "3.83637, 3.85879, 3.89506, 3.95806", \
            "3.89744, 3.91984, 3.95623, 4.01908" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0335975, 0.0478154, 0.0824829, 0.158204", \
            "0.0335937, 0.0477927, 0.0824796, 0.158204", \
            "0.0335835, 0.0477863, 0.0823813, 0.158204", \
            "0.0335853, 0.0477727, 0.082443, 0.158524" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "3.75493, 3.78436, 3.84312, 3.96138", \
            "3.79052, 3.82005, 3.8787, 3.99682", \
            "3.85822, 3.88759, 3.9462, 4.06449", \
            "3.95555, 3.98523, 4.0437, 4.16187" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0389012, 0.0653481, 0.141589, 0.311337", \
            "0.0389294, 0.0653521, 0.141414, 0.311333", \
            "0.0391969, 0.0653572, 0.142572, 0.311184", \
            "0.0389399, 0.0650566, 0.141597, 0.311325" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.75297, 3.77555, 3.81175, 3.87449", \
            "3.78464, 3.80697, 3.84313, 3.90591", \
            "3.83106, 3.85338, 3.88974, 3.9525", \
            "3.8922, 3.91453, 3.95088, 4.01383" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0335978, 0.0478146, 0.0824592, 0.158205", \
            "0.0335912, 0.0478262, 0.0824556, 0.158206", \
            "0.0335823, 0.0477966, 0.082166, 0.158204", \
            "0.033585, 0.0477784, 0.0824713, 0.158439" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "3.81298, 3.84247, 3.90113, 4.01944", \
            "3.84176, 3.87103, 3.92978, 4.0481", \
            "3.90518, 3.93459, 3.99321, 4.11162", \
            "4.0096, 4.03918, 4.09777, 4.21613" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0389299, 0.0653485, 0.14158, 0.311338", \
            "0.0389346, 0.065353, 0.141588, 0.30972", \
            "0.0389294, 0.0653576, 0.141599, 0.311337", \
            "0.0389392, 0.0653615, 0.142314, 0.310681" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.65609, 3.67846, 3.71468, 3.77737", \
            "3.69111, 3.71348, 3.74974, 3.81248", \
            "3.74813, 3.77051, 3.80684, 3.86946", \
            "3.82531, 3.84736, 3.88368, 3.9467" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0335973, 0.0477933, 0.0824816, 0.158204", \
            "0.0335924, 0.0477907, 0.0824787, 0.158205", \
            "0.0335822, 0.0478342, 0.0824748, 0.15833", \
            "0.0335771, 0.0477462, 0.0823716, 0.158329" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "3.91748, 3.94649, 4.00532, 4.12384", \
            "3.94514, 3.97443, 4.03312, 4.15151", \
            "4.00885, 4.038, 4.09672, 4.21525", \
            "4.12082, 4.1504, 4.20881, 4.3273" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0388231, 0.0651515, 0.141238, 0.308334", \
            "0.0388436, 0.0648867, 0.142485, 0.308971", \
            "0.0388307, 0.0651693, 0.142104, 0.31102", \
            "0.0388544, 0.0651484, 0.142506, 0.30975" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.81155, 3.83384, 3.87003, 3.93276", \
            "3.84498, 3.86741, 3.90354, 3.96633", \
            "3.90213, 3.92445, 3.96062, 4.02342", \
            "3.98326, 4.00549, 4.04181, 4.1046" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0334617, 0.0477102, 0.0822672, 0.158377", \
            "0.0334389, 0.0476796, 0.0822656, 0.158268", \
            "0.0334416, 0.0476859, 0.0822624, 0.158266", \
            "0.0334362, 0.0476818, 0.0819482, 0.158371" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "1.27328, 1.30251, 1.36117, 1.4795", \
            "1.30834, 1.3376, 1.39632, 1.5146", \
            "1.36564, 1.39518, 1.45374, 1.57213", \
            "1.44385, 1.47341, 1.53201, 1.65029" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0387244, 0.0651063, 0.142223, 0.311069", \
            "0.0387059, 0.06504, 0.142092, 0.311111", \
            "0.0388194, 0.0647958, 0.142431, 0.311078", \
            "0.0389673, 0.0650948, 0.142442, 0.311049" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.03613, 1.05853, 1.09461, 1.15751", \
            "1.06456, 1.08681, 1.12292, 1.18584", \
            "1.12792, 1.15019, 1.18629, 1.24923", \
            "1.23463, 1.2567, 1.29296, 1.35577" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0333085, 0.0476525, 0.0823072, 0.158429", \
            "0.0332306, 0.0477927, 0.0821633, 0.158211", \
            "0.0333077, 0.0476574, 0.0822198, 0.158403", \
            "0.0332988, 0.0475922, 0.082153, 0.158195" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.106302, 0.106466, 0.1066, 0.106649", \
            "0.217251, 0.143537, 0.17838, 0.203345", \
            "0.10614, 0.106328, 0.106462, 0.106467", \
            "0.108352, 0.108567, 0.108705, 0.108754" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0813639, 0.0816254, 0.0818555, 0.0819747", \
            "0.0819387, 0.0811694, 0.0817947, 0.0820848", \
            "0.080664, 0.0809048, 0.081141, 0.0812507", \
            "0.0830441, 0.0832909, 0.0835284, 0.0836352" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.106999, 0.107159, 0.107295, 0.107346", \
            "0.229809, 0.15517, 0.198059, 0.216975", \
            "0.106864, 0.10702, 0.107195, 0.107196", \
            "0.109053, 0.109272, 0.10938, 0.109448" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0792674, 0.0794869, 0.0797564, 0.0798816", \
            "0.0799919, 0.0791312, 0.0799325, 0.0801214", \
            "0.0785335, 0.0787762, 0.0790083, 0.0791482", \
            "0.0808897, 0.0811576, 0.0813936, 0.0815159" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.0900239, 0.0901693, 0.0902772, 0.0902501", \
            "0.0981615, 0.0942931, 0.114055, 0.10557", \
            "0.0892597, 0.089396, 0.0894836, 0.0894603", \
            "0.0892892, 0.0894356, 0.0894807, 0.0894782" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0650665, 0.065351, 0.065567, 0.0656491", \
            "0.0648676, 0.0651133, 0.0653454, 0.0654277", \
            "0.0649721, 0.0652598, 0.0654885, 0.0655732", \
            "0.0661516, 0.0664403, 0.066648, 0.0667395" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.114268, 0.114429, 0.114612, 0.11461", \
            "0.113708, 0.113183, 0.113939, 0.113459", \
            "0.113804, 0.113974, 0.11409, 0.114164", \
            "0.115142, 0.115296, 0.115475, 0.115474" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.077424, 0.0776762, 0.0778926, 0.078002", \
            "0.0669609, 0.0670595, 0.055414, 0.00881967", \
            "0.0767461, 0.0770454, 0.0772298, 0.0773756", \
            "0.0789097, 0.0791861, 0.0793874, 0.0800676" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.034446, 0.0345577, 0.0346161, 0.0346028", \
            "0.030319, 0.0252517, 0.031547, 0.0294425", \
            "0.0339814, 0.0341307, 0.0341521, 0.0341666", \
            "0.0350478, 0.035011, 0.0351425, 0.0351465" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.039834, 0.040012, 0.0401961, 0.040341", \
            "0.0394842, 0.0395232, 0.0397078, 0.039988", \
            "0.0393285, 0.0395069, 0.0396957, 0.0398373", \
            "0.0397021, 0.0398775, 0.0400633, 0.040196" \
          );
        }
      }
    }
  }
}
