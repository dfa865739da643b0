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
            "0.00453045, 0.00484588, 0.00501892, 0.0050011", \
            "0.00424661, 0.00445276, 0.00465403, 0.00474332", \
            "0.00423052, 0.00436947, 0.00439945, 0.0045102", \
            "0.0047845, 0.00480371, 0.00482316, 0.00490127" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00839288, 0.00871769, 0.00888994, 0.0089522", \
            "0.00813597, 0.00839089, 0.00858222, 0.0086769", \
            "0.00818415, 0.00832184, 0.00851452, 0.00865951", \
            "0.00881586, 0.0087716, 0.00888506, 0.00900194" \
          );
        }
      }
    }
  }
}
