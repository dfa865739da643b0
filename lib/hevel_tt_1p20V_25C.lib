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
    cell_leakage_power : 9.8763e+06;
    leakage_power () {
      value : 7.15129e+06;
      when : "!A&!B&!C1&!C2&!C3";
    }
    leakage_power () {
      value : 1.42599e+07;
      when : "A&!B&!C1&C2&C3";
    }
    leakage_power () {
      value : 8.21773e+06;
      when : "A&B&C1&C2&C3";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0163519;
      rise_capacitance : 0.0163519;
      fall_capacitance : 0.0163393;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0148406;
      rise_capacitance : 0.0148406;
      fall_capacitance : 0.014838;
      max_transition : 0.8;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.00501838;
      rise_capacitance : 0.00500067;
      fall_capacitance : 0.00501838;
      max_transition : 0.8;
    }
    pin (C2) {
      direction : input;
      capacitance : 0.0142168;
      rise_capacitance : 0.0142168;
      fall_capacitance : 0.0142119;
      max_transition : 0.8;
    }
    pin (C3) {
      direction : input;
      capacitance : 0.00530656;
      rise_capacitance : 0.00530086;
      fall_capacitance : 0.00530656;
      max_transition : 0.8;
    }
    pin (SW1) {
      direction : input;
      capacitance : 0.00719059;
    }
    pin (SW2) {
      direction : input;
      capacitance : 0.0510993;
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
            "1.55737, 1.57503, 1.61234, 1.68791", \
            "1.58959, 1.60735, 1.64479, 1.72006", \
            "1.6361, 1.65374, 1.6912, 1.76664", \
            "1.70281, 1.72042, 1.75792, 1.83347" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0209681, 0.0390332, 0.0901533, 0.199793", \
            "0.0209464, 0.0390341, 0.0902318, 0.200147", \
            "0.0209682, 0.0390329, 0.0901434, 0.199784", \
            "0.0209681, 0.0390326, 0.0899586, 0.200246" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.51085, 1.52441, 1.54651, 1.58475", \
            "1.53629, 1.54992, 1.57201, 1.61024", \
            "1.5676, 1.58113, 1.60327, 1.64163", \
            "1.60454, 1.61818, 1.64034, 1.67867" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0193287, 0.0286546, 0.0501577, 0.0966736", \
            "0.0193297, 0.0286515, 0.0501569, 0.0971488", \
            "0.0193292, 0.0285819, 0.0501039, 0.0971955", \
            "0.0193681, 0.0285865, 0.0501055, 0.0970831" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.55823, 1.57597, 1.61333, 1.68875", \
            "1.59053, 1.60816, 1.6456, 1.72107", \
            "1.63713, 1.65481, 1.69218, 1.76775", \
            "1.70483, 1.72253, 1.75988, 1.83538" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0209682, 0.0390324, 0.090063, 0.200316", \
            "0.0209559, 0.0390324, 0.0898843, 0.200165", \
            "0.0209542, 0.0390325, 0.0901177, 0.200244", \
            "0.0209554, 0.0390325, 0.0901209, 0.200324" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.50912, 1.52279, 1.54488, 1.58312", \
            "1.53442, 1.54801, 1.57021, 1.60842", \
            "1.5658, 1.57934, 1.60149, 1.63974", \
            "1.60382, 1.61738, 1.63955, 1.67778" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0193324, 0.0285707, 0.0501621, 0.0966596", \
            "0.0193257, 0.0285852, 0.050105, 0.0971945", \
            "0.0193234, 0.028626, 0.0501044, 0.0971972", \
            "0.0193227, 0.028589, 0.0502307, 0.0971967" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "1.59214, 1.60987, 1.64724, 1.72271", \
            "1.61767, 1.63541, 1.67277, 1.74823", \
            "1.66402, 1.6818, 1.71915, 1.79462", \
            "1.73811, 1.75579, 1.79321, 1.8686" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0209683, 0.0390325, 0.090142, 0.199488", \
            "0.0209686, 0.0390326, 0.0901436, 0.199477", \
            "0.0209682, 0.0390325, 0.0901443, 0.199409", \
            "0.02094, 0.0390326, 0.0902386, 0.199757" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.46138, 1.47503, 1.49708, 1.53541", \
            "1.49131, 1.50498, 1.5271, 1.5653", \
            "1.53098, 1.54461, 1.56672, 1.60492", \
            "1.57854, 1.59215, 1.61423, 1.65243" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0193209, 0.0285665, 0.0501616, 0.0971943", \
            "0.0193667, 0.0286546, 0.0501068, 0.0971505", \
            "0.0193078, 0.0285666, 0.0501399, 0.0966671", \
            "0.0193318, 0.0286488, 0.0501467, 0.0967197" \
          );
        }
      }
      timing () {
        related_pin : "C2";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "1.61141, 1.62907, 1.66646, 1.74187", \
            "1.63679, 1.65438, 1.69187, 1.76727", \
            "1.68702, 1.70469, 1.74206, 1.81746", \
            "1.76848, 1.78612, 1.82364, 1.89903" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0207597, 0.0390642, 0.0899384, 0.199785", \
            "0.0207704, 0.0388774, 0.089888, 0.199184", \
            "0.0207703, 0.03906, 0.0899388, 0.19938", \
            "0.0207707, 0.039085, 0.089932, 0.199258" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.49991, 1.5135, 1.5356, 1.57379", \
            "1.5293, 1.54283, 1.56497, 1.60317", \
            "1.5701, 1.58364, 1.60566, 1.64397", \
            "1.62241, 1.63606, 1.65806, 1.69633" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0191928, 0.0285184, 0.0499695, 0.0970612", \
            "0.0192089, 0.0284746, 0.0500659, 0.09717", \
            "0.0192282, 0.0284572, 0.0499868, 0.0971692", \
            "0.019234, 0.028468, 0.0500148, 0.0970989" \
          );
        }
      }
      timing () {
        related_pin : "C3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.485717, 0.503349, 0.540663, 0.616138", \
            "0.515793, 0.533389, 0.570772, 0.646159", \
            "0.555936, 0.573587, 0.610856, 0.686448", \
            "0.605059, 0.622721, 0.660111, 0.735651" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0206518, 0.0389061, 0.0902782, 0.199324", \
            "0.0206415, 0.0389561, 0.0902085, 0.199246", \
            "0.0206505, 0.038849, 0.090019, 0.199942", \
            "0.0206474, 0.0390257, 0.0904366, 0.200428" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.512656, 0.526204, 0.548351, 0.586601", \
            "0.538073, 0.551632, 0.573794, 0.612022", \
            "0.585212, 0.598758, 0.62086, 0.659098", \
            "0.660881, 0.674321, 0.696363, 0.734736" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0192108, 0.0283855, 0.0499406, 0.0968716", \
            "0.019213, 0.0284296, 0.0498856, 0.0970023", \
            "0.0192128, 0.0284347, 0.0498445, 0.0969079", \
            "0.0191065, 0.0282616, 0.0499092, 0.0971796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.109477, 0.109725, 0.109924, 0.109922", \
            "0.138866, 0.230032, 0.160013, 0.139564", \
            "0.111226, 0.11149, 0.111672, 0.111685", \
            "0.117843, 0.118091, 0.118266, 0.118335" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0815561, 0.0818929, 0.082158, 0.0822782", \
            "0.0809555, 0.0826579, 0.0819452, 0.081695", \
            "0.0822212, 0.0825677, 0.0828477, 0.0829676", \
            "0.0885698, 0.0889149, 0.0891527, 0.0892872" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.110026, 0.110267, 0.110468, 0.110505", \
            "0.262384, 0.266974, 0.141597, 0.164485", \
            "0.111767, 0.112012, 0.11224, 0.11216", \
            "0.118334, 0.118644, 0.118817, 0.118836" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.078859, 0.0792223, 0.0794797, 0.0796045", \
            "0.0783163, 0.0801731, 0.0789962, 0.0791641", \
            "0.0796143, 0.0799196, 0.0802057, 0.0803194", \
            "0.0859032, 0.0862684, 0.0865045, 0.0866273" \
          );
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (energy_template) {
          values ( \
            "0.0922936, 0.0925916, 0.0928019, 0.0926822", \
            "0.108597, 0.1001, 0.117517, 0.108997", \
            "0.0927793, 0.0930708, 0.0932868, 0.0932014", \
            "0.0955919, 0.0958471, 0.0960919, 0.0959775" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0647479, 0.0651051, 0.0653552, 0.0654621", \
            "0.06458, 0.0649261, 0.0654393, 0.0652882", \
            "0.0653048, 0.0656399, 0.0658904, 0.0660119", \
            "0.0684408, 0.0688089, 0.0690346, 0.069146" \
          );
        }
      }
      internal_power () {
        related_pin : "C2";
        rise_power (energy_template) {
          values ( \
            "0.118776, 0.119041, 0.119241, 0.119216", \
            "0.118188, 0.118451, 0.118574, 0.118509", \
            "0.119274, 0.119548, 0.119736, 0.119693", \
            "0.124567, 0.124802, 0.125019, 0.124941" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0777915, 0.0781323, 0.0784053, 0.0785149", \
            "0.0639756, 0.0575919, 0.0521363, 0.0492395", \
            "0.0784166, 0.0787622, 0.0790032, 0.0791189", \
            "0.0844815, 0.0849023, 0.085112, 0.0861335" \
          );
        }
      }
      internal_power () {
        related_pin : "C3";
        rise_power (energy_template) {
          values ( \
            "0.0342252, 0.034381, 0.0344848, 0.0344612", \
            "0.0280919, 0.0280805, 0.0272658, 0.0274217", \
            "0.0340969, 0.034254, 0.0343532, 0.0344075", \
            "0.0368322, 0.0369917, 0.037049, 0.0372715" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0441863, 0.0444226, 0.0446893, 0.0448744", \
            "0.0437396, 0.0440085, 0.0442996, 0.0444582", \
            "0.0440862, 0.0443249, 0.044584, 0.0447658", \
            "0.0463163, 0.0465497, 0.0468168, 0.046988" \
          );
        }
      }
    }
  }
}
