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
            "0.00545896, 0.00582328, 0.00606491, 0.00609749", \
            "0.00512906, 0.00532164, 0.00554745, 0.00570768", \
            "0.00548442, 0.00555207, 0.00568185, 0.00546168", \
            "0.00717757, 0.00704884, 0.00691835, 0.00691812" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0103774, 0.0107825, 0.0110059, 0.0110905", \
            "0.0101496, 0.0104059, 0.0106738, 0.010828", \
            "0.0106674, 0.0107, 0.0109001, 0.0110807", \
            "0.012606, 0.012203, 0.0122512, 0.0123659" \
          );
        }
      }
    }
  }
  cell (hevel_nvl) {
    area : 326.246;
    cell_leakage_power : 9.91378e+06;
    leakage_power () {
      value : 8.40522e+06;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 1.44247e+07;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 6.91138e+06;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0166784;
      rise_capacitance : 0.0166784;
      fall_capacitance : 0.0166626;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0151866;
      rise_capacitance : 0.015181;
      fall_capacitance : 0.0151866;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.00501798;
      rise_capacitance : 0.0049995;
      fall_capacitance : 0.00501798;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0144823;
      rise_capacitance : 0.0144823;
      fall_capacitance : 0.0144795;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.00530497;
      rise_capacitance : 0.00530208;
      fall_capacitance : 0.00530497;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00782189;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.0518106;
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
            "2.11561, 2.13383, 2.17112, 2.24644", \
            "2.14817, 2.16642, 2.20374, 2.27897", \
            "2.1955, 2.21393, 2.25122, 2.32638", \
            "2.26416, 2.28239, 2.31981, 2.39496" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0227759, 0.040177, 0.0906057, 0.200053", \
            "0.0228053, 0.0401754, 0.0906312, 0.200273", \
            "0.0228061, 0.0401305, 0.090632, 0.200605", \
            "0.0227787, 0.040185, 0.0904724, 0.200131" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.11016, 2.12408, 2.14657, 2.18483", \
            "2.13554, 2.14954, 2.17196, 2.21032", \
            "2.16683, 2.18082, 2.20318, 2.24154", \
            "2.20385, 2.21784, 2.24013, 2.27857" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0205876, 0.0297081, 0.050865, 0.097391", \
            "0.0205849, 0.0296942, 0.050977, 0.0971641", \
            "0.0205866, 0.0297036, 0.0507664, 0.0971763", \
            "0.0205832, 0.0295961, 0.0509721, 0.0973869" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "2.11586, 2.13409, 2.1715, 2.24674", \
            "2.14841, 2.16662, 2.20392, 2.27922", \
            "2.19587, 2.21403, 2.25171, 2.3268", \
            "2.26475, 2.28297, 2.32046, 2.39565" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0228045, 0.0401797, 0.0906569, 0.200063", \
            "0.0228056, 0.0401769, 0.0906161, 0.200063", \
            "0.0228043, 0.0401803, 0.0905458, 0.200061", \
            "0.022808, 0.0401772, 0.0906299, 0.200068" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.10662, 2.12052, 2.14297, 2.18131", \
            "2.132, 2.14588, 2.16834, 2.20661", \
            "2.16327, 2.17723, 2.1995, 2.23789", \
            "2.2006, 2.21457, 2.23688, 2.2753" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0206741, 0.0297834, 0.0507549, 0.097388", \
            "0.020523, 0.0296031, 0.0508552, 0.0970742", \
            "0.020626, 0.0297031, 0.0507588, 0.0971869", \
            "0.0205232, 0.0296944, 0.0507436, 0.0973863" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "2.15213, 2.17044, 2.20773, 2.28299", \
            "2.17763, 2.19586, 2.23328, 2.30854", \
            "2.22521, 2.24345, 2.28081, 2.35612", \
            "2.30124, 2.31951, 2.35694, 2.4322" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0228048, 0.0401767, 0.0906074, 0.200597", \
            "0.022806, 0.0401279, 0.0906285, 0.200067", \
            "0.0228071, 0.0401816, 0.0903812, 0.20007", \
            "0.0228084, 0.0401767, 0.0906239, 0.200068" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.04731, 2.06134, 2.08372, 2.12198", \
            "2.07721, 2.09116, 2.11355, 2.15191", \
            "2.11667, 2.13065, 2.15299, 2.19131", \
            "2.16441, 2.17836, 2.20063, 2.23897" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.020632, 0.0297424, 0.050747, 0.0971805", \
            "0.0206135, 0.0296447, 0.0508659, 0.0973616", \
            "0.020531, 0.0296944, 0.0508539, 0.0973404", \
            "0.0206282, 0.0297004, 0.0508668, 0.0971933" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "2.20843, 2.22667, 2.26392, 2.33943", \
            "2.23337, 2.2515, 2.2889, 2.36433", \
            "2.28349, 2.30171, 2.33913, 2.41436", \
            "2.3661, 2.38448, 2.42187, 2.49727" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0226566, 0.0399783, 0.090215, 0.199617", \
            "0.0226639, 0.0399846, 0.0902231, 0.199837", \
            "0.0226689, 0.0401752, 0.0901799, 0.200277", \
            "0.0226276, 0.0399951, 0.0901824, 0.198747" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.14026, 2.15416, 2.17654, 2.21483", \
            "2.16934, 2.18329, 2.20564, 2.24394", \
            "2.20971, 2.22367, 2.24592, 2.28443", \
            "2.26136, 2.27523, 2.29753, 2.33584" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0205041, 0.0296415, 0.0507831, 0.0972079", \
            "0.0204564, 0.0296763, 0.0506638, 0.097292", \
            "0.0204366, 0.0296463, 0.0509383, 0.0972387", \
            "0.0204863, 0.0295911, 0.050915, 0.0972397" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.676766, 0.69487, 0.732148, 0.807589", \
            "0.70683, 0.724935, 0.762285, 0.837609", \
            "0.74684, 0.764921, 0.802313, 0.877603", \
            "0.796119, 0.814197, 0.851579, 0.926953" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0224099, 0.0400935, 0.0905623, 0.200629", \
            "0.0224139, 0.0399106, 0.0903263, 0.200629", \
            "0.022409, 0.039911, 0.0901629, 0.200633", \
            "0.0223875, 0.0400977, 0.0905915, 0.199909" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.628443, 0.642411, 0.664815, 0.703116", \
            "0.653868, 0.667822, 0.690195, 0.728536", \
            "0.702313, 0.716186, 0.738569, 0.776914", \
            "0.780323, 0.794279, 0.816681, 0.855078" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.020436, 0.0295461, 0.0508138, 0.0973599", \
            "0.0204675, 0.0295455, 0.0507942, 0.0972522", \
            "0.0204555, 0.0295391, 0.0508446, 0.0969924", \
            "0.020434, 0.0295686, 0.0506339, 0.0970102" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.129668, 0.129858, 0.130043, 0.129971", \
            "0.194107, 0.187089, 0.262677, 0.174584", \
            "0.131375, 0.131587, 0.131791, 0.131711", \
            "0.137873, 0.138055, 0.138273, 0.138113" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0983783, 0.0986992, 0.0989859, 0.0991609", \
            "0.0983951, 0.0981544, 0.0997798, 0.0987603", \
            "0.0990932, 0.0994213, 0.099695, 0.0998448", \
            "0.105371, 0.105649, 0.105933, 0.106105" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.130505, 0.130738, 0.13091, 0.130848", \
            "0.200679, 0.173535, 0.208294, 0.172819", \
            "0.132252, 0.132485, 0.132658, 0.132571", \
            "0.138633, 0.1389, 0.139097, 0.139014" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0957517, 0.0960643, 0.096361, 0.0965006", \
            "0.0958727, 0.0955796, 0.0964838, 0.0961198", \
            "0.0965142, 0.096779, 0.0970792, 0.0972142", \
            "0.102729, 0.10298, 0.103316, 0.103469" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.109104, 0.109245, 0.109281, 0.1093", \
            "0.115445, 0.121173, 0.145473, 0.124275", \
            "0.108343, 0.108461, 0.108549, 0.10852", \
            "0.110724, 0.110943, 0.111164, 0.111033" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0789524, 0.0792883, 0.0795668, 0.0796782", \
            "0.0787554, 0.0791922, 0.0793575, 0.0795551", \
            "0.0794905, 0.0798697, 0.0801016, 0.0802117", \
            "0.082613, 0.0829727, 0.0832286, 0.0833409" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.139805, 0.14003, 0.140211, 0.140119", \
            "0.139214, 0.139095, 0.13909, 0.139539", \
            "0.140185, 0.140396, 0.140583, 0.140509", \
            "0.145363, 0.145557, 0.145743, 0.145678" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.093316, 0.0936342, 0.0939192, 0.0940573", \
            "0.0754965, 0.0680821, 0.078507, 0.0731018", \
            "0.0937379, 0.0941046, 0.0943331, 0.094467", \
            "0.0999254, 0.100057, 0.100355, 0.100962" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.0396764, 0.0398077, 0.0398888, 0.0399374", \
            "0.0327074, 0.0311068, 0.0322724, 0.0342401", \
            "0.0397107, 0.0398719, 0.0399183, 0.0399767", \
            "0.0425307, 0.0426451, 0.0427099, 0.0428876" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0495631, 0.0497852, 0.0500259, 0.0502103", \
            "0.0490861, 0.0492659, 0.0495385, 0.0497559", \
            "0.0492914, 0.0494779, 0.0497267, 0.0499107", \
            "0.0512935, 0.0514947, 0.0517268, 0.051906" \
          );
        }
      }
    }
  }
}
