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
    area : 293.112;
    cell_leakage_power : 9.82793e+06;
    leakage_power () {
      value : 7.09653e+06;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 1.42247e+07;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 8.16258e+06;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0163645;
      rise_capacitance : 0.0163645;
      fall_capacitance : 0.0163516;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0148663;
      rise_capacitance : 0.0148663;
      fall_capacitance : 0.0148655;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.0050146;
      rise_capacitance : 0.00500418;
      fall_capacitance : 0.0050146;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0142365;
      rise_capacitance : 0.0142363;
      fall_capacitance : 0.0142365;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.0053048;
      rise_capacitance : 0.00530224;
      fall_capacitance : 0.0053048;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00719914;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.0511419;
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
            "1.5707, 1.58849, 1.62578, 1.70118", \
            "1.60303, 1.62071, 1.658, 1.73355", \
            "1.64948, 1.66723, 1.70456, 1.77997", \
            "1.71632, 1.73409, 1.77139, 1.84689" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0210418, 0.0391221, 0.0902827, 0.199754", \
            "0.0210433, 0.0392243, 0.0902148, 0.199898", \
            "0.0210419, 0.0391168, 0.0903034, 0.200152", \
            "0.021043, 0.0393209, 0.0903127, 0.200092" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.51708, 1.53066, 1.55291, 1.59111", \
            "1.5426, 1.55622, 1.57841, 1.61666", \
            "1.57387, 1.5875, 1.60962, 1.64793", \
            "1.61102, 1.62463, 1.6469, 1.68517" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0193881, 0.0286363, 0.0502669, 0.0970544", \
            "0.0193741, 0.0286536, 0.0502096, 0.0970505", \
            "0.0193901, 0.0287073, 0.0501836, 0.0971233", \
            "0.0193936, 0.0286404, 0.0501914, 0.0971303" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.57176, 1.58957, 1.62685, 1.70229", \
            "1.60403, 1.62172, 1.65905, 1.7345", \
            "1.65077, 1.66854, 1.70592, 1.78126", \
            "1.71874, 1.73655, 1.77388, 1.84924" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0210282, 0.0392869, 0.0903126, 0.19883", \
            "0.0209858, 0.0393012, 0.0902234, 0.199016", \
            "0.021042, 0.0392887, 0.0901198, 0.198976", \
            "0.0210419, 0.0393026, 0.0902136, 0.198732" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.51579, 1.52935, 1.55154, 1.58971", \
            "1.54099, 1.55457, 1.57678, 1.61502", \
            "1.57245, 1.586, 1.60818, 1.64643", \
            "1.6109, 1.62447, 1.64672, 1.68499" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0193819, 0.0286344, 0.0501601, 0.0970846", \
            "0.0193772, 0.0286351, 0.0502744, 0.0970834", \
            "0.0193811, 0.0286395, 0.0502399, 0.0971512", \
            "0.0193896, 0.0286411, 0.0502431, 0.096845" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "1.60549, 1.62325, 1.66057, 1.73598", \
            "1.631, 1.64879, 1.68612, 1.76161", \
            "1.67741, 1.69512, 1.73248, 1.80806", \
            "1.75145, 1.7693, 1.80659, 1.88201" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.021042, 0.0392851, 0.090313, 0.199482", \
            "0.021042, 0.0392893, 0.0903125, 0.199749", \
            "0.0210422, 0.0392872, 0.09031, 0.200019", \
            "0.021042, 0.0392838, 0.0902828, 0.19945" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.46738, 1.4809, 1.50303, 1.54131", \
            "1.49725, 1.5109, 1.53302, 1.57127", \
            "1.53694, 1.55054, 1.57273, 1.61096", \
            "1.58454, 1.59811, 1.62023, 1.65856" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0193813, 0.028655, 0.0501549, 0.0970731", \
            "0.0193824, 0.0286358, 0.050267, 0.0970836", \
            "0.0193819, 0.0286542, 0.0502828, 0.0971168", \
            "0.0193922, 0.0286224, 0.0501818, 0.0971272" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.62519, 1.64286, 1.68031, 1.75566", \
            "1.65058, 1.66831, 1.70565, 1.78108", \
            "1.70078, 1.7185, 1.75591, 1.83135", \
            "1.78265, 1.80034, 1.83764, 1.91308" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.020841, 0.0389173, 0.0901481, 0.199218", \
            "0.0208401, 0.0390285, 0.0898305, 0.199716", \
            "0.020796, 0.0391447, 0.0901558, 0.199857", \
            "0.0208648, 0.0390108, 0.0901457, 0.199699" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.50727, 1.5208, 1.54295, 1.58122", \
            "1.53657, 1.55012, 1.5723, 1.61054", \
            "1.57742, 1.59095, 1.61304, 1.6513", \
            "1.63017, 1.64371, 1.66573, 1.7041" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0192696, 0.0284927, 0.0500615, 0.0971823", \
            "0.0192657, 0.0284978, 0.0500331, 0.0971836", \
            "0.0192526, 0.0284936, 0.0500643, 0.0971037", \
            "0.0192772, 0.0285576, 0.0500316, 0.0970916" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.491448, 0.509187, 0.546542, 0.621955", \
            "0.521562, 0.539227, 0.576591, 0.65207", \
            "0.561767, 0.579462, 0.616709, 0.692116", \
            "0.610942, 0.628564, 0.665877, 0.741379" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0207327, 0.0389264, 0.0900415, 0.199154", \
            "0.020719, 0.0388829, 0.0899178, 0.199873", \
            "0.0207031, 0.0390545, 0.0902062, 0.199097", \
            "0.0207431, 0.0388254, 0.0905423, 0.200087" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.517504, 0.531058, 0.553234, 0.591491", \
            "0.54296, 0.556502, 0.578688, 0.616935", \
            "0.590089, 0.603657, 0.62582, 0.664073", \
            "0.665869, 0.679288, 0.701557, 0.739781" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0192878, 0.0285051, 0.0501345, 0.0968961", \
            "0.0192887, 0.0284691, 0.0501713, 0.0970458", \
            "0.0192865, 0.0284948, 0.0500418, 0.0971058", \
            "0.0192012, 0.0283415, 0.0498505, 0.0969234" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.109866, 0.110135, 0.110325, 0.110315", \
            "0.241779, 0.172986, 0.191854, 0.145593", \
            "0.111632, 0.111874, 0.112076, 0.112107", \
            "0.118215, 0.118515, 0.118714, 0.118688" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0819318, 0.0822742, 0.082548, 0.0826664", \
            "0.0813368, 0.0822404, 0.0826909, 0.0820753", \
            "0.0826031, 0.0829393, 0.0832218, 0.0833484", \
            "0.088913, 0.0892624, 0.0895865, 0.0896672" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.110464, 0.110727, 0.110918, 0.110774", \
            "0.166464, 0.213194, 0.202691, 0.150538", \
            "0.112202, 0.112483, 0.112661, 0.112575", \
            "0.118786, 0.119074, 0.11926, 0.119153" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0792665, 0.0796152, 0.0798823, 0.0800082", \
            "0.0790174, 0.079575, 0.0802123, 0.0795793", \
            "0.079963, 0.0803326, 0.0805827, 0.0807029", \
            "0.086284, 0.0866215, 0.0869237, 0.0870304" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.0926445, 0.0929453, 0.0931652, 0.0930271", \
            "0.121746, 0.127551, 0.118613, 0.110893", \
            "0.093145, 0.0934134, 0.0936504, 0.0935133", \
            "0.0959498, 0.0962258, 0.096456, 0.0962532" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0650258, 0.0653818, 0.0656278, 0.0657343", \
            "0.0648743, 0.0654611, 0.0654395, 0.0655842", \
            "0.065573, 0.065915, 0.066183, 0.0662809", \
            "0.0687143, 0.0690664, 0.0693316, 0.0694186" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.119239, 0.11951, 0.119698, 0.119641", \
            "0.118557, 0.118937, 0.118857, 0.118988", \
            "0.119731, 0.120007, 0.120188, 0.12014", \
            "0.125018, 0.125306, 0.125473, 0.125387" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0781801, 0.078541, 0.0788076, 0.0789224", \
            "0.0511281, 0.0600016, 0.0370976, 0.0473991", \
            "0.0788385, 0.0791444, 0.0794607, 0.0795064", \
            "0.0849104, 0.0852841, 0.0855175, 0.0866229" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.0344028, 0.0345453, 0.0346231, 0.0346076", \
            "0.0294076, 0.0297076, 0.0265067, 0.0282407", \
            "0.0342559, 0.0343939, 0.0345357, 0.0344354", \
            "0.0370298, 0.0371595, 0.0371958, 0.0373472" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0443145, 0.0445464, 0.0448094, 0.0450005", \
            "0.0438965, 0.0441492, 0.0443976, 0.044602", \
            "0.04421, 0.0444415, 0.0447078, 0.044896", \
            "0.0464277, 0.0466577, 0.0469088, 0.0470947" \
          );
        }
      }
    }
  }
}
