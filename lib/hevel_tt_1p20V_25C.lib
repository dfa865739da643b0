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
    area : 214.099;
    cell_leakage_power : 1208.76;
    leakage_power () {
      value : 1111.53;
      when : "!CCLK&!D0&!D1&!D2&!Q0&!Q1&!Q2";
    }
    leakage_power () {
      value : 1230.88;
      when : "CCLK&D0&D1&D2&Q0&Q1&Q2";
    }
    leakage_power () {
      value : 1283.88;
      when : "!CCLK&D0&D1&D2&!Q0&!Q1&!Q2";
    }
    pin (CCLK) {
      direction : input;
      clock : true;
      capacitance : 0.00540621;
      rise_capacitance : 0.00540621;
      fall_capacitance : 0.00540007;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.1375, 0.3625");
        }
        fall_constraint (pulse_template) {
          values ("0.1875, 0.3625");
        }
      }
      internal_power () {
        rise_power (passive_template) {
          values ("0.0504128, 0.0498138, 0.049034, 0.0504711");
        }
        fall_power (passive_template) {
          values ("0.0629703, 0.0623758, 0.0620342, 0.0636795");
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00302214;
      rise_capacitance : 0.00302214;
      fall_capacitance : 0.00296642;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0625, -1.38778e-17", \
            "0.1375, 0.075" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.1375, 0.05", \
            "0.225, 0.125" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, 0.0375", \
            "-0.1, -0.0375" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.05, 0.15", \
            "-0.0375, 0.075" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00148053, -0.0014157, -0.00153046, -0.00153615");
        }
        fall_power (passive_template) {
          values ("0.00149304, 0.00151791, 0.00152625, 0.00153011");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.0121873, 0.0121281, 0.0120621, 0.0126206");
        }
        fall_power (passive_template) {
          values ("0.0162738, 0.0161398, 0.0161548, 0.016857");
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00308464;
      rise_capacitance : 0.00308464;
      fall_capacitance : 0.00302893;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0625, -1.38778e-17", \
            "0.1375, 0.075" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.1375, 0.05", \
            "0.225, 0.125" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, 0.0375", \
            "-0.1, -0.0375" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.05, 0.15", \
            "-0.0375, 0.075" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00156177, -0.00159723, -0.00160764, -0.00160068");
        }
        fall_power (passive_template) {
          values ("0.00158577, 0.00153907, 0.00161599, 0.00162395");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.0121873, 0.0121281, 0.0120621, 0.0126206");
        }
        fall_power (passive_template) {
          values ("0.0162738, 0.0161398, 0.0161548, 0.016857");
        }
      }
    }
    pin (D2) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00308464;
      rise_capacitance : 0.00308464;
      fall_capacitance : 0.00302893;
      max_transition : 0.8;
      timing () {
        related_pin : "CCLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0625, -1.38778e-17", \
            "0.1375, 0.075" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.1375, 0.05", \
            "0.225, 0.125" \
          );
        }
      }
      timing () {
        related_pin : "CCLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, 0.0375", \
            "-0.1, -0.0375" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.05, 0.15", \
            "-0.0375, 0.075" \
          );
        }
      }
      internal_power () {
        when : "CCLK";
        rise_power (passive_template) {
          values ("-0.00156381, -0.00159451, -0.00160485, -0.00161106");
        }
        fall_power (passive_template) {
          values ("0.00158892, 0.00161003, 0.00161733, 0.00162142");
        }
      }
      internal_power () {
        when : "!CCLK";
        rise_power (passive_template) {
          values ("0.0121873, 0.0121281, 0.0120621, 0.0126206");
        }
        fall_power (passive_template) {
          values ("0.0162738, 0.0161398, 0.0161548, 0.016857");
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
            "0.312556, 0.332295, 0.371842, 0.448314", \
            "0.347982, 0.367707, 0.407211, 0.483693", \
            "0.42361, 0.443254, 0.482833, 0.55927", \
            "0.544045, 0.5638, 0.603298, 0.679748" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0366403, 0.055528, 0.10412, 0.210538", \
            "0.0365233, 0.0554682, 0.104131, 0.210478", \
            "0.0365289, 0.0555267, 0.104147, 0.210549", \
            "0.0367149, 0.0556612, 0.104201, 0.210655" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.180835, 0.197757, 0.226366, 0.271284", \
            "0.216936, 0.233836, 0.262411, 0.307339", \
            "0.292933, 0.309785, 0.338345, 0.383278", \
            "0.411119, 0.42851, 0.457678, 0.502979" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0351443, 0.0464611, 0.07009, 0.116056", \
            "0.0352314, 0.0463211, 0.0701214, 0.116154", \
            "0.0352779, 0.0465352, 0.0701298, 0.115985", \
            "0.0380417, 0.0489482, 0.0719383, 0.117107" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0162773, 0.0163552, 0.0164212, 0.0163043", \
            "0.0162279, 0.0162161, 0.0161971, 0.0161425", \
            "0.0162588, 0.0163311, 0.0163918, 0.016276", \
            "0.0161448, 0.0162223, 0.0162386, 0.0161199" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0133999, 0.0135782, 0.0137949, 0.0138223", \
            "0.0133295, 0.0134085, 0.0135489, 0.0136257", \
            "0.0133327, 0.0134711, 0.01367, 0.0137338", \
            "0.0133793, 0.0134546, 0.0136436, 0.0137495" \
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
            "0.312556, 0.332295, 0.371842, 0.448314", \
            "0.347982, 0.367707, 0.407211, 0.483693", \
            "0.42361, 0.443254, 0.482833, 0.55927", \
            "0.544045, 0.5638, 0.603298, 0.679748" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03664, 0.0555277, 0.10412, 0.210538", \
            "0.036523, 0.055468, 0.104131, 0.210477", \
            "0.0365286, 0.0555264, 0.104147, 0.210549", \
            "0.0367146, 0.0556609, 0.104201, 0.210655" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.180835, 0.197757, 0.226366, 0.271284", \
            "0.216936, 0.233836, 0.262411, 0.307339", \
            "0.292933, 0.309785, 0.338345, 0.383278", \
            "0.411119, 0.42851, 0.457678, 0.502979" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0351441, 0.0464609, 0.0700898, 0.116056", \
            "0.0352313, 0.0463209, 0.0701212, 0.116154", \
            "0.0352778, 0.0465351, 0.0701297, 0.115984", \
            "0.0380416, 0.0489481, 0.0719382, 0.117107" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0162773, 0.0163552, 0.0164212, 0.0163043", \
            "0.0162279, 0.0162161, 0.0161971, 0.0161425", \
            "0.0162588, 0.0163311, 0.0163918, 0.016276", \
            "0.0161448, 0.0162223, 0.0162386, 0.0161199" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0133999, 0.0135782, 0.0137949, 0.0138223", \
            "0.0133295, 0.0134085, 0.0135489, 0.0136257", \
            "0.0133327, 0.0134711, 0.01367, 0.0137338", \
            "0.0133793, 0.0134546, 0.0136436, 0.0137495" \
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
            "0.310272, 0.32986, 0.369285, 0.445651", \
            "0.345699, 0.365282, 0.40466, 0.481052", \
            "0.421332, 0.440829, 0.480264, 0.556644", \
            "0.541781, 0.56138, 0.600756, 0.677138" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0364918, 0.05534, 0.10398, 0.210374", \
            "0.0365256, 0.0553713, 0.103959, 0.210535", \
            "0.0365357, 0.0553565, 0.103962, 0.210377", \
            "0.0366971, 0.0554455, 0.104006, 0.210428" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.179528, 0.196361, 0.224859, 0.269672", \
            "0.21566, 0.232465, 0.260919, 0.305748", \
            "0.291665, 0.308421, 0.336865, 0.381697", \
            "0.409714, 0.42701, 0.456075, 0.501281" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0350034, 0.0463718, 0.0699961, 0.115912", \
            "0.0352161, 0.0463201, 0.0700071, 0.116046", \
            "0.0352957, 0.0463884, 0.0700209, 0.115986", \
            "0.0380382, 0.0488403, 0.0718918, 0.11702" \
          );
        }
      }
      internal_power () {
        related_pin : "CCLK";
        rise_power (energy_template) {
          values ( \
            "0.0162773, 0.0163552, 0.0164212, 0.0163043", \
            "0.0162279, 0.0162161, 0.0161971, 0.0161425", \
            "0.0162588, 0.0163311, 0.0163918, 0.016276", \
            "0.0161448, 0.0162223, 0.0162386, 0.0161199" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0133999, 0.0135782, 0.0137949, 0.0138223", \
            "0.0133295, 0.0134085, 0.0135489, 0.0136257", \
            "0.0133327, 0.0134711, 0.01367, 0.0137338", \
            "0.0133793, 0.0134546, 0.0136436, 0.0137495" \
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
    cell_leakage_power : 145.339;
    leakage_power () {
      value : 153.974;
      when : "!A";
    }
    leakage_power () {
      value : 136.704;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00350256;
      rise_capacitance : 0.00350256;
      fall_capacitance : 0.00350056;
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
            "0.0448672, 0.0619254, 0.0997747, 0.175632", \
            "0.0776883, 0.0945196, 0.131996, 0.207882", \
            "0.122988, 0.142356, 0.179565, 0.254893", \
            "0.178679, 0.204772, 0.244443, 0.318913" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0150123, 0.0362008, 0.0889894, 0.198874", \
            "0.0169858, 0.0367133, 0.0896644, 0.201016", \
            "0.0261958, 0.0425287, 0.0913917, 0.198944", \
            "0.0426434, 0.0585953, 0.098787, 0.202071" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.056691, 0.0693752, 0.0906504, 0.128678", \
            "0.0908558, 0.103484, 0.124883, 0.162943", \
            "0.146282, 0.162528, 0.186721, 0.225852", \
            "0.222243, 0.243923, 0.274155, 0.316622" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0154814, 0.0254129, 0.0481155, 0.0961508", \
            "0.016529, 0.0259819, 0.0482955, 0.0959969", \
            "0.0277816, 0.0361661, 0.0556612, 0.0997737", \
            "0.0460145, 0.0549933, 0.0725472, 0.111239" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0054589, 0.00582322, 0.00606483, 0.00609737", \
            "0.00512901, 0.00532157, 0.00554737, 0.00570756", \
            "0.00548435, 0.005552, 0.00568176, 0.00546155", \
            "0.0071776, 0.00704882, 0.00691834, 0.00691808" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0103775, 0.0107825, 0.011006, 0.0110906", \
            "0.0101496, 0.010406, 0.0106739, 0.0108281", \
            "0.0106675, 0.0107001, 0.0109002, 0.0110808", \
            "0.012606, 0.012203, 0.0122512, 0.012366" \
          );
        }
      }
    }
  }
}
