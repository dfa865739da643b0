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
          values ("0.3, 0.475");
        }
        fall_constraint (pulse_template) {
          values ("0.5625, 0.5625");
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
    cell_leakage_power : 7.72118e+06;
    leakage_power () {
      value : 5.8956e+06;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 1.09141e+07;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 6.35388e+06;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.018223;
      rise_capacitance : 0.018223;
      fall_capacitance : 0.0181921;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0151301;
      rise_capacitance : 0.0151301;
      fall_capacitance : 0.0151229;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.00483388;
      rise_capacitance : 0.00481479;
      fall_capacitance : 0.00483388;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0194308;
      rise_capacitance : 0.0194308;
      fall_capacitance : 0.0194292;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.00511421;
      rise_capacitance : 0.00509024;
      fall_capacitance : 0.00511421;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00353843;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.0517755;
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
            "1.80882, 1.83569, 1.89444, 2.01333", \
            "1.84444, 1.87124, 1.93005, 2.04887", \
            "1.91235, 1.93922, 1.99801, 2.11683", \
            "2.01066, 2.03742, 2.0962, 2.21487" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0298407, 0.0593843, 0.139626, 0.31127", \
            "0.0298421, 0.0593719, 0.139694, 0.311384", \
            "0.0298656, 0.059389, 0.140003, 0.311331", \
            "0.0298957, 0.0596929, 0.140003, 0.310986" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.76321, 1.7838, 1.81885, 1.88158", \
            "1.79475, 1.8154, 1.85052, 1.91302", \
            "1.84159, 1.86218, 1.89712, 1.95994", \
            "1.903, 1.9237, 1.95866, 2.02146" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0274592, 0.0428929, 0.0789619, 0.158107", \
            "0.0274578, 0.04286, 0.0791448, 0.158057", \
            "0.0274569, 0.0428902, 0.0791446, 0.158051", \
            "0.0274574, 0.0428611, 0.0790409, 0.157496" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.80915, 1.83577, 1.89455, 2.01328", \
            "1.84479, 1.87161, 1.9302, 2.04914", \
            "1.91249, 1.93931, 1.99803, 2.11692", \
            "2.01095, 2.03808, 2.09668, 2.21541" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0298816, 0.059371, 0.139966, 0.311337", \
            "0.0298872, 0.0596062, 0.140005, 0.310777", \
            "0.0298431, 0.0593716, 0.139678, 0.311174", \
            "0.0299038, 0.0595649, 0.140009, 0.309897" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.75832, 1.77879, 1.81389, 1.87652", \
            "1.79009, 1.81068, 1.8457, 1.90802", \
            "1.83603, 1.8566, 1.89162, 1.95442", \
            "1.89749, 1.91807, 1.95302, 2.01603" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0274607, 0.0428595, 0.0789443, 0.157776", \
            "0.0274223, 0.0427473, 0.0791431, 0.157769", \
            "0.0274554, 0.0428906, 0.0789576, 0.157413", \
            "0.0274557, 0.0429007, 0.0789267, 0.158065" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "1.87098, 1.89781, 1.95662, 2.07541", \
            "1.8997, 1.92656, 1.98532, 2.10427", \
            "1.96322, 1.99009, 2.04883, 2.16777", \
            "2.06871, 2.09558, 2.1544, 2.27346" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0298416, 0.0593741, 0.139745, 0.31066", \
            "0.0298833, 0.059388, 0.139766, 0.310282", \
            "0.029844, 0.0593903, 0.139756, 0.310638", \
            "0.0298585, 0.059695, 0.139578, 0.310178" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.64878, 1.6693, 1.70411, 1.76676", \
            "1.68342, 1.70423, 1.7391, 1.80177", \
            "1.74097, 1.76168, 1.79652, 1.85931", \
            "1.81935, 1.84009, 1.87484, 1.9377" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0274298, 0.0427659, 0.0789523, 0.158071", \
            "0.0274567, 0.0428791, 0.0790522, 0.157851", \
            "0.0274547, 0.0427783, 0.079049, 0.157745", \
            "0.0274525, 0.0429043, 0.0789642, 0.157763" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.91455, 1.94137, 2.00024, 2.11891", \
            "1.9432, 1.97, 2.02886, 2.14769", \
            "2.00818, 2.03495, 2.09378, 2.21274", \
            "2.12244, 2.14908, 2.20809, 2.32702" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0298497, 0.0592912, 0.139684, 0.310966", \
            "0.0296805, 0.0593378, 0.139684, 0.311155", \
            "0.0296669, 0.0593023, 0.139989, 0.311258", \
            "0.0297292, 0.0593123, 0.139872, 0.311131" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.74349, 1.76383, 1.79889, 1.86161", \
            "1.77788, 1.79846, 1.83347, 1.89614", \
            "1.83605, 1.85652, 1.89159, 1.95429", \
            "1.91759, 1.93818, 1.97283, 2.03572" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0274202, 0.0428611, 0.0789255, 0.157357", \
            "0.0274139, 0.0428694, 0.0789287, 0.157356", \
            "0.0274166, 0.0428557, 0.0789487, 0.157736", \
            "0.0274175, 0.0428159, 0.0789819, 0.157706" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.595285, 0.622136, 0.681005, 0.799637", \
            "0.630376, 0.657187, 0.715966, 0.834654", \
            "0.688775, 0.715564, 0.774367, 0.892993", \
            "0.770243, 0.797127, 0.855848, 0.974866" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0295383, 0.0595369, 0.140011, 0.311048", \
            "0.0295499, 0.0595303, 0.140017, 0.311057", \
            "0.0295328, 0.0595156, 0.140001, 0.310458", \
            "0.0295511, 0.0594854, 0.139945, 0.31103" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.601723, 0.622141, 0.657021, 0.719751", \
            "0.630345, 0.650756, 0.685719, 0.748428", \
            "0.693926, 0.714394, 0.749273, 0.812042", \
            "0.800325, 0.82087, 0.855659, 0.91825" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0272039, 0.0425302, 0.0790135, 0.15773", \
            "0.0272035, 0.042523, 0.0790202, 0.157823", \
            "0.0272054, 0.0427541, 0.0790235, 0.158029", \
            "0.027175, 0.042653, 0.0790581, 0.157787" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0915021, 0.0917419, 0.0919294, 0.0919222", \
            "0.134875, 0.165783, 0.196379, 0.203312", \
            "0.0916232, 0.0918252, 0.0920245, 0.0920288", \
            "0.0941047, 0.094311, 0.0944888, 0.0945286" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0774891, 0.0777742, 0.0779766, 0.0780703", \
            "0.0770051, 0.0778925, 0.0784137, 0.0784104", \
            "0.0769103, 0.0771737, 0.0773978, 0.0774648", \
            "0.0794114, 0.0797015, 0.0799158, 0.0799826" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.0934051, 0.0936207, 0.0938259, 0.0938339", \
            "0.135129, 0.165465, 0.200972, 0.24072", \
            "0.0935639, 0.0937822, 0.093985, 0.0939161", \
            "0.0960534, 0.0962993, 0.0964487, 0.0961291" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0769173, 0.0772101, 0.0774174, 0.0774973", \
            "0.0766922, 0.0766867, 0.0779297, 0.0782816", \
            "0.0763008, 0.0765944, 0.0767905, 0.0768973", \
            "0.0788601, 0.0791138, 0.0793093, 0.0793913" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.0722281, 0.0723797, 0.0725203, 0.0724972", \
            "0.0819968, 0.0915939, 0.0945468, 0.0813998", \
            "0.0722127, 0.0724549, 0.0726348, 0.0726142", \
            "0.073229, 0.0734776, 0.0736491, 0.0735881" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0588292, 0.0590643, 0.0592665, 0.0594092", \
            "0.0583344, 0.0586693, 0.0589175, 0.0588732", \
            "0.05785, 0.0581364, 0.0583247, 0.0584247", \
            "0.0591837, 0.0594767, 0.0596603, 0.0597428" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.100812, 0.101038, 0.101229, 0.101276", \
            "0.0998513, 0.100439, 0.10058, 0.100736", \
            "0.10069, 0.100914, 0.101098, 0.101162", \
            "0.102598, 0.102825, 0.10301, 0.103063" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0748689, 0.0751568, 0.0753564, 0.0754349", \
            "0.0564533, 0.0528802, 0.0425305, 0.0518427", \
            "0.0744662, 0.074747, 0.0749433, 0.0750312", \
            "0.0772065, 0.0775721, 0.0791026, 0.0786737" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.0318109, 0.0319844, 0.0321084, 0.0321487", \
            "0.0314514, 0.031657, 0.0318499, 0.0317615", \
            "0.0313036, 0.0314685, 0.0316061, 0.0316694", \
            "0.0321362, 0.0323095, 0.0324474, 0.0324876" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0388739, 0.0391062, 0.0393272, 0.0394602", \
            "0.04344, 0.0447981, 0.0512594, 0.0441077", \
            "0.0384828, 0.0387258, 0.0389389, 0.0390686", \
            "0.0389163, 0.0391281, 0.0393577, 0.0394586" \
          );
        }
      }
    }
  }
}
