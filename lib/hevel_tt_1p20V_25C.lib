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
          values ("0.1875, 0.3625");
        }
        fall_constraint (pulse_template) {
          values ("0.35, 0.4");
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
    cell_leakage_power : 1.94391e+07;
    leakage_power () {
      value : 1.4283e+07;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 2.75354e+07;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 1.64989e+07;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0186023;
      rise_capacitance : 0.0186023;
      fall_capacitance : 0.0185842;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0155074;
      rise_capacitance : 0.0155074;
      fall_capacitance : 0.0155062;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.00501927;
      rise_capacitance : 0.00499945;
      fall_capacitance : 0.00501927;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0198073;
      rise_capacitance : 0.0198073;
      fall_capacitance : 0.0197973;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.00529138;
      rise_capacitance : 0.00527688;
      fall_capacitance : 0.00529138;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00356553;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.053194;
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
            "1.02501, 1.04213, 1.07954, 1.15526", \
            "1.05764, 1.07474, 1.11213, 1.18788", \
            "1.10557, 1.12269, 1.16011, 1.23582", \
            "1.17505, 1.19215, 1.22953, 1.3053" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0184486, 0.0379709, 0.089919, 0.199871", \
            "0.0184493, 0.0379709, 0.0900404, 0.19987", \
            "0.0184484, 0.0379714, 0.0899496, 0.199871", \
            "0.0184416, 0.037971, 0.0900541, 0.200772" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.984979, 0.997856, 1.0195, 1.05781", \
            "1.01063, 1.02349, 1.04522, 1.08343", \
            "1.04185, 1.0547, 1.07629, 1.11444", \
            "1.07948, 1.09238, 1.11399, 1.15217" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0168423, 0.0266055, 0.0488432, 0.0964871", \
            "0.0168421, 0.026601, 0.0487579, 0.0964745", \
            "0.0168418, 0.026601, 0.0488417, 0.0964754", \
            "0.0168939, 0.026603, 0.0488211, 0.0965418" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.02523, 1.0423, 1.07966, 1.15539", \
            "1.05785, 1.07497, 1.11233, 1.188", \
            "1.10583, 1.12299, 1.16036, 1.23607", \
            "1.17631, 1.19346, 1.2308, 1.3066" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0184479, 0.037971, 0.089916, 0.199496", \
            "0.0184478, 0.0379716, 0.0899228, 0.199527", \
            "0.0184789, 0.0379715, 0.0899072, 0.199524", \
            "0.0184355, 0.0379714, 0.0896659, 0.200426" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.981726, 0.994788, 1.01631, 1.05445", \
            "1.00722, 1.02017, 1.04172, 1.07985", \
            "1.03823, 1.05114, 1.07274, 1.11087", \
            "1.07702, 1.08992, 1.11152, 1.14969" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0168658, 0.0266046, 0.0488451, 0.0965024", \
            "0.0168935, 0.0266048, 0.0488455, 0.096489", \
            "0.016893, 0.0266055, 0.0488205, 0.0964786", \
            "0.0168975, 0.0266576, 0.0488194, 0.0964542" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "1.06326, 1.08038, 1.1178, 1.19352", \
            "1.08889, 1.10594, 1.14341, 1.2191", \
            "1.13671, 1.15382, 1.19126, 1.26708", \
            "1.21391, 1.23105, 1.26846, 1.3442" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0184747, 0.0379475, 0.0899957, 0.199934", \
            "0.0184765, 0.0379461, 0.0899991, 0.199934", \
            "0.0184779, 0.0379058, 0.0900102, 0.199677", \
            "0.0184418, 0.0379711, 0.0897277, 0.199677" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.913713, 0.926759, 0.948367, 0.986343", \
            "0.943639, 0.956567, 0.978176, 1.01648", \
            "0.98369, 0.996795, 1.01845, 1.05634", \
            "1.03299, 1.04586, 1.06749, 1.10575" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0168696, 0.0266596, 0.0488438, 0.0963332", \
            "0.0168688, 0.0266054, 0.0488429, 0.0964719", \
            "0.0168719, 0.0266595, 0.0488574, 0.0963626", \
            "0.0168948, 0.0266045, 0.048844, 0.096519" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.08865, 1.10573, 1.14314, 1.21892", \
            "1.11416, 1.13127, 1.1687, 1.24445", \
            "1.16524, 1.18232, 1.21967, 1.2955", \
            "1.25008, 1.26714, 1.30459, 1.38041" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.018411, 0.0379532, 0.0898802, 0.200653", \
            "0.0184051, 0.0379531, 0.0898821, 0.200617", \
            "0.0183884, 0.0378456, 0.0899011, 0.199866", \
            "0.0184031, 0.0379525, 0.0899586, 0.199877" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.972234, 0.98509, 1.00668, 1.0448", \
            "1.00205, 1.01486, 1.03642, 1.07462", \
            "1.04289, 1.05574, 1.07713, 1.11542", \
            "1.09567, 1.10857, 1.13009, 1.16822" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0168753, 0.0265859, 0.0488378, 0.0964078", \
            "0.0168756, 0.0265888, 0.0488038, 0.0964201", \
            "0.0168239, 0.0265861, 0.0488362, 0.0967722", \
            "0.0168721, 0.0265854, 0.048814, 0.0965967" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.333539, 0.350609, 0.388041, 0.463821", \
            "0.363808, 0.380907, 0.418305, 0.494075", \
            "0.404712, 0.421732, 0.459255, 0.534949", \
            "0.456301, 0.473412, 0.511044, 0.586724" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0180469, 0.0378039, 0.0896597, 0.198651", \
            "0.0181685, 0.0378305, 0.0900282, 0.199295", \
            "0.018047, 0.0377302, 0.0900059, 0.198666", \
            "0.0181422, 0.037835, 0.0899931, 0.198328" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.346489, 0.359294, 0.380795, 0.418947", \
            "0.372045, 0.384851, 0.406417, 0.444527", \
            "0.420242, 0.433062, 0.454629, 0.492749", \
            "0.498102, 0.510913, 0.532496, 0.570576" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0167423, 0.0264982, 0.0488213, 0.0966208", \
            "0.0167328, 0.0265269, 0.0487905, 0.0965509", \
            "0.0166937, 0.0265203, 0.0487871, 0.0967925", \
            "0.0167202, 0.026537, 0.048778, 0.0965528" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.111302, 0.111578, 0.111779, 0.111798", \
            "0.266083, 0.212808, 0.153002, 0.159517", \
            "0.113631, 0.113897, 0.114125, 0.114117", \
            "0.120607, 0.12089, 0.121111, 0.121136" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.093776, 0.0941266, 0.0943932, 0.0945002", \
            "0.0952079, 0.0948055, 0.0940536, 0.0942729", \
            "0.0948305, 0.0951625, 0.0954229, 0.0955326", \
            "0.101351, 0.101668, 0.101922, 0.102018" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.113634, 0.11391, 0.114142, 0.114198", \
            "0.257498, 0.216984, 0.15853, 0.157467", \
            "0.116012, 0.116279, 0.116507, 0.116577", \
            "0.123126, 0.123445, 0.123663, 0.123724" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.093107, 0.0934661, 0.0937072, 0.0938382", \
            "0.094424, 0.0941811, 0.0934184, 0.0936405", \
            "0.0941128, 0.094465, 0.0947333, 0.0948982", \
            "0.100722, 0.101075, 0.101312, 0.101489" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.0885884, 0.0888892, 0.0891113, 0.0890348", \
            "0.0978672, 0.099351, 0.110208, 0.107337", \
            "0.0895364, 0.0898402, 0.0900543, 0.0899835", \
            "0.092899, 0.0931751, 0.09338, 0.0931849" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0705264, 0.0708807, 0.0711328, 0.0712383", \
            "0.0705979, 0.0708783, 0.0711855, 0.07139", \
            "0.0714739, 0.0718464, 0.072082, 0.0722083", \
            "0.0749357, 0.0753069, 0.0755523, 0.0756555" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.123372, 0.123645, 0.123842, 0.123898", \
            "0.1227, 0.123144, 0.123223, 0.123443", \
            "0.124592, 0.124869, 0.125082, 0.125096", \
            "0.131052, 0.13133, 0.131541, 0.131557" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0905084, 0.0908701, 0.0911165, 0.0912303", \
            "0.0415042, 0.066143, 0.0617645, 0.0515892", \
            "0.0917212, 0.0920861, 0.0923698, 0.0924788", \
            "0.0988324, 0.0991837, 0.0995476, 0.102034" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.0381097, 0.038311, 0.0384683, 0.0384066", \
            "0.0376573, 0.0380182, 0.0380286, 0.0380984", \
            "0.0379078, 0.0381343, 0.0383272, 0.0382312", \
            "0.0405839, 0.0407816, 0.0410243, 0.0408941" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0477381, 0.048037, 0.0483143, 0.0484754", \
            "0.0640727, 0.0672364, 0.0554084, 0.0697498", \
            "0.0477424, 0.0480525, 0.0483245, 0.0484892", \
            "0.0500552, 0.0503616, 0.0502849, 0.0505399" \
          );
        }
      }
    }
  }
}
