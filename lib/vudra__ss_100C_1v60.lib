/* Written by char/characterise.py from the netlists of signoff extract; do not edit. */
library (vudra__ss_100C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : ss_100C_1v60;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  lu_table_template (vudra_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.12, 0.35, 1");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (vudra_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.12, 0.35, 1");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  cell (vudra_c2r_1) {
    area : 19.1808;
    cell_leakage_power : 8.40737;
    leakage_power () {
      when : "!A & !B & RESET_B & !Y";
      value : 6.92754;
    }
    leakage_power () {
      when : "A & B & RESET_B & Y";
      value : 6.44936;
    }
    leakage_power () {
      when : "A & !B & RESET_B & !Y";
      value : 11.5853;
    }
    leakage_power () {
      when : "!A & B & RESET_B & !Y";
      value : 10.3845;
    }
    leakage_power () {
      when : "A & !B & RESET_B & Y";
      value : 7.0524;
    }
    leakage_power () {
      when : "!A & B & RESET_B & Y";
      value : 6.64422;
    }
    leakage_power () {
      when : "!A & !B & !RESET_B & !Y";
      value : 6.92707;
    }
    leakage_power () {
      when : "A & !B & !RESET_B & !Y";
      value : 8.77992;
    }
    leakage_power () {
      when : "!A & B & !RESET_B & !Y";
      value : 7.8289;
    }
    leakage_power () {
      when : "A & B & !RESET_B & !Y";
      value : 11.4945;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00257239;
      rise_capacitance : 0.00255395;
      fall_capacitance : 0.00259084;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00278524;
      rise_capacitance : 0.00280577;
      fall_capacitance : 0.00276471;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00374908;
      rise_capacitance : 0.00376077;
      fall_capacitance : 0.00373739;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B & RESET_B";
        sdf_cond : "B & RESET_B";
        cell_rise (vudra_delay) {
          values ("0.614181, 0.653097, 0.75075, 0.977067, 1.49236",
               "0.624709, 0.663661, 0.761402, 0.987795, 1.50294",
               "0.654807, 0.693702, 0.791426, 1.01808, 1.53352",
               "0.746601, 0.785019, 0.882033, 1.10878, 1.62589",
               "1.0155, 1.05364, 1.15006, 1.37632, 1.89474");
        }
        rise_transition (vudra_delay) {
          values ("0.313196, 0.354343, 0.462634, 0.731005, 1.37438",
               "0.313039, 0.354196, 0.462519, 0.730812, 1.37409",
               "0.313083, 0.354223, 0.462469, 0.730771, 1.37405",
               "0.313245, 0.354397, 0.462642, 0.730824, 1.37405",
               "0.315769, 0.356432, 0.463924, 0.731287, 1.37408");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B & RESET_B";
        rise_power (vudra_energy) {
          values ("0.0256218, 0.0258932, 0.0265059, 0.0276452, 0.0288599",
               "0.0255255, 0.0257981, 0.0264168, 0.0275655, 0.0290086",
               "0.0255082, 0.0257771, 0.0263945, 0.0275608, 0.0293743",
               "0.025646, 0.0258821, 0.0264484, 0.0276164, 0.0297752",
               "0.0270565, 0.0272696, 0.0277908, 0.0289243, 0.0311996");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & RESET_B";
        sdf_cond : "~B & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.811768, 0.836465, 0.893561, 1.00951, 1.23997",
               "0.827094, 0.851898, 0.909215, 1.02544, 1.25607",
               "0.859807, 0.884537, 0.941887, 1.05829, 1.2891",
               "0.945843, 0.970426, 1.02747, 1.14374, 1.3747",
               "1.19108, 1.21539, 1.27192, 1.38773, 1.61903");
        }
        fall_transition (vudra_delay) {
          values ("0.178996, 0.194521, 0.236706, 0.343563, 0.604704",
               "0.178976, 0.194497, 0.236661, 0.343492, 0.604645",
               "0.178874, 0.194474, 0.236567, 0.343424, 0.604598",
               "0.178999, 0.194525, 0.236683, 0.343449, 0.604574",
               "0.179383, 0.195015, 0.237302, 0.343989, 0.604779");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B & RESET_B";
        fall_power (vudra_energy) {
          values ("0.0295441, 0.0298578, 0.0305125, 0.0314382, 0.032237",
               "0.0295213, 0.0298392, 0.0305065, 0.0314462, 0.0322517",
               "0.029414, 0.0297322, 0.0304044, 0.0313639, 0.0321842",
               "0.0291786, 0.0294859, 0.0301439, 0.0311134, 0.0319639",
               "0.0286896, 0.0289595, 0.0295461, 0.0304732, 0.0314151");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & RESET_B";
        sdf_cond : "A & RESET_B";
        cell_rise (vudra_delay) {
          values ("0.640354, 0.679516, 0.777924, 1.00582, 1.52284",
               "0.652083, 0.691274, 0.789767, 1.01778, 1.53471",
               "0.680451, 0.719601, 0.818085, 1.04632, 1.5635",
               "0.762462, 0.801223, 0.89903, 1.1271, 1.64553",
               "0.999219, 1.03759, 1.1345, 1.36162, 1.88099");
        }
        rise_transition (vudra_delay) {
          values ("0.313169, 0.354336, 0.462643, 0.730991, 1.37441",
               "0.3131, 0.354213, 0.462507, 0.730804, 1.37414",
               "0.313049, 0.354157, 0.462471, 0.730733, 1.37405",
               "0.313133, 0.35426, 0.462572, 0.730778, 1.37404",
               "0.315972, 0.356559, 0.463887, 0.731239, 1.37407");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A & RESET_B";
        rise_power (vudra_energy) {
          values ("0.0263465, 0.0266325, 0.0272928, 0.0285358, 0.0298157",
               "0.0263363, 0.0266254, 0.027295, 0.0285539, 0.0300804",
               "0.0263322, 0.0266168, 0.0272838, 0.0285564, 0.0304734",
               "0.0263133, 0.026572, 0.027192, 0.0284501, 0.0306988",
               "0.0271667, 0.0273933, 0.0279453, 0.0291337, 0.0314687");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & RESET_B";
        sdf_cond : "~A & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.76792, 0.792469, 0.849445, 0.9655, 1.19654",
               "0.779192, 0.803819, 0.860863, 0.976992, 1.20799",
               "0.810501, 0.835083, 0.892165, 1.00838, 1.23945",
               "0.906612, 0.931123, 0.987988, 1.10407, 1.33521",
               "1.18737, 1.2116, 1.26792, 1.3835, 1.61489");
        }
        fall_transition (vudra_delay) {
          values ("0.179031, 0.194642, 0.236783, 0.34363, 0.6048",
               "0.178988, 0.194513, 0.236653, 0.343413, 0.604519",
               "0.17888, 0.194497, 0.236597, 0.343395, 0.604481",
               "0.179023, 0.194562, 0.236737, 0.343478, 0.604513",
               "0.179483, 0.195122, 0.237484, 0.344185, 0.604807");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A & RESET_B";
        fall_power (vudra_energy) {
          values ("0.0275282, 0.0278361, 0.0284898, 0.0294477, 0.0303464",
               "0.0274449, 0.027755, 0.0284129, 0.0293815, 0.0302797",
               "0.0273257, 0.0276362, 0.0282975, 0.029273, 0.0301765",
               "0.0271608, 0.0274625, 0.0281071, 0.0290717, 0.0299914",
               "0.0268181, 0.0270767, 0.0276382, 0.0285389, 0.0295226");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & B";
        sdf_cond : "A & B";
        cell_rise (vudra_delay) {
          values ("0.698776, 0.738214, 0.837624, 1.06777, 1.58661",
               "0.710221, 0.749674, 0.849157, 1.07958, 1.5987",
               "0.739667, 0.779096, 0.878559, 1.10925, 1.62903",
               "0.816125, 0.855317, 0.954182, 1.1842, 1.70476",
               "1.01287, 1.05162, 1.14946, 1.37813, 1.8988");
        }
        rise_transition (vudra_delay) {
          values ("0.313007, 0.354154, 0.462393, 0.730696, 1.37401",
               "0.313069, 0.354174, 0.462414, 0.730671, 1.37402",
               "0.313048, 0.35414, 0.462415, 0.730684, 1.37401",
               "0.313072, 0.354206, 0.462434, 0.730721, 1.37402",
               "0.314552, 0.355392, 0.463218, 0.730986, 1.37405");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A & B";
        rise_power (vudra_energy) {
          values ("0.0226109, 0.0229159, 0.0236439, 0.0250325, 0.0263467",
               "0.0222765, 0.0225775, 0.0233052, 0.0247208, 0.0263142",
               "0.0218839, 0.0221866, 0.0229155, 0.024349, 0.0264035",
               "0.0213632, 0.0216483, 0.0223366, 0.0237242, 0.0261166",
               "0.0213424, 0.0215968, 0.022214, 0.0235084, 0.0259297");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A | B";
        sdf_cond : "A | B";
        cell_fall (vudra_delay) {
          values ("2.46036, 2.49591, 2.57633, 2.73522, 3.03004",
               "2.47307, 2.50868, 2.58923, 2.74826, 3.04318",
               "2.5102, 2.54589, 2.6266, 2.78586, 3.08098",
               "2.62849, 2.66411, 2.74471, 2.90391, 3.19909",
               "2.98697, 3.02253, 3.10297, 3.26193, 3.55687");
        }
        fall_transition (vudra_delay) {
          values ("0.398273, 0.4146, 0.456438, 0.5611, 0.813214",
               "0.398319, 0.41464, 0.456441, 0.561129, 0.813207",
               "0.398366, 0.414692, 0.456493, 0.561148, 0.813214",
               "0.398519, 0.414846, 0.456628, 0.561215, 0.813234",
               "0.398927, 0.415251, 0.456956, 0.56142, 0.813351");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A | B";
        fall_power (vudra_energy) {
          values ("0.0369296, 0.0370242, 0.0372713, 0.0378121, 0.0382041",
               "0.0371095, 0.0372068, 0.0374671, 0.0380383, 0.0387065",
               "0.0371431, 0.0372451, 0.0375161, 0.0381244, 0.0390845",
               "0.0371423, 0.0372449, 0.037521, 0.0381442, 0.0392002",
               "0.0371687, 0.0372723, 0.0375499, 0.0381766, 0.0392419");
        }
      }
    }
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, H H H : - : H, L L H : - : L, H L H : - : N, L H H : - : N";
    }
  }
  cell (vudra_drprop_1) {
    area : 38.3616;
    cell_leakage_power : 21.7742;
    leakage_power () {
      when : "!A_T & !A_F & !B_T & !B_F & !P_T & !P_F";
      value : 17.5252;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & B_F & P_T & !P_F";
      value : 21.7519;
    }
    leakage_power () {
      when : "!A_T & A_F & B_T & !B_F & P_T & !P_F";
      value : 20.0192;
    }
    leakage_power () {
      when : "A_T & !A_F & B_T & !B_F & !P_T & P_F";
      value : 20.0846;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & B_F & !P_T & P_F";
      value : 20.635;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & !B_F & !P_T & !P_F";
      value : 24.864;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & !B_F & P_T & !P_F";
      value : 18.9008;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & !B_F & !P_T & P_F";
      value : 17.2281;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & !B_F & !P_T & !P_F";
      value : 24.8638;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & !B_F & P_T & !P_F";
      value : 17.7405;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & !B_F & !P_T & P_F";
      value : 20.0715;
    }
    leakage_power () {
      when : "!A_T & !A_F & B_T & !B_F & !P_T & !P_F";
      value : 30.315;
    }
    leakage_power () {
      when : "!A_T & !A_F & B_T & !B_F & P_T & !P_F";
      value : 20.2035;
    }
    leakage_power () {
      when : "!A_T & !A_F & B_T & !B_F & !P_T & P_F";
      value : 21.8785;
    }
    leakage_power () {
      when : "!A_T & !A_F & !B_T & B_F & !P_T & !P_F";
      value : 30.3151;
    }
    leakage_power () {
      when : "!A_T & !A_F & !B_T & B_F & P_T & !P_F";
      value : 23.047;
    }
    leakage_power () {
      when : "!A_T & !A_F & !B_T & B_F & !P_T & P_F";
      value : 20.7176;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin (A_T) {
      direction : input;
      capacitance : 0.00439732;
      rise_capacitance : 0.00438758;
      fall_capacitance : 0.00440707;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A_F) {
      direction : input;
      capacitance : 0.00467771;
      rise_capacitance : 0.00467467;
      fall_capacitance : 0.00468074;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B_T) {
      direction : input;
      capacitance : 0.00511641;
      rise_capacitance : 0.00497821;
      fall_capacitance : 0.00525461;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B_F) {
      direction : input;
      capacitance : 0.00466468;
      rise_capacitance : 0.00453677;
      fall_capacitance : 0.00479259;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (IP_T) {
      direction : internal;
      internal_node : "IP_T";
    }
    pin (IP_F) {
      direction : internal;
      internal_node : "IP_F";
    }
    pin (P_T) {
      direction : output;
      function : "IP_T";
      max_capacitance : 0.04;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_F";
        sdf_cond : "B_F";
        cell_rise (vudra_delay) {
          values ("0.47049, 0.506099, 0.596672, 0.811187, 1.30804",
               "0.485335, 0.520965, 0.611581, 0.826118, 1.32288",
               "0.517635, 0.553265, 0.64393, 0.858615, 1.35544",
               "0.601274, 0.636599, 0.726822, 0.941586, 1.43931",
               "0.820632, 0.855786, 0.945251, 1.15915, 1.65761");
        }
        rise_transition (vudra_delay) {
          values ("0.249962, 0.28976, 0.39608, 0.662555, 1.30358",
               "0.249911, 0.289713, 0.396014, 0.662471, 1.30347",
               "0.249901, 0.289741, 0.395988, 0.662422, 1.30341",
               "0.249882, 0.289777, 0.396025, 0.662423, 1.30339",
               "0.253625, 0.292765, 0.397702, 0.662768, 1.30337");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "B_F";
        rise_power (vudra_energy) {
          values ("0.0216211, 0.0218428, 0.0223384, 0.0232383, 0.0242966",
               "0.0216458, 0.0218709, 0.0223739, 0.0232805, 0.0244736",
               "0.021707, 0.0219302, 0.0224333, 0.0233484, 0.0247537",
               "0.0217473, 0.021949, 0.0224219, 0.0233455, 0.024955",
               "0.0223325, 0.0225052, 0.0229224, 0.0238054, 0.0254985");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_T";
        sdf_cond : "B_T";
        cell_rise (vudra_delay) {
          values ("0.435404, 0.470796, 0.56059, 0.773268, 1.26767",
               "0.449073, 0.484474, 0.574292, 0.786978, 1.28128",
               "0.481422, 0.51675, 0.606517, 0.819326, 1.31378",
               "0.5645, 0.599521, 0.688974, 0.902158, 1.39775",
               "0.774601, 0.809686, 0.899152, 1.11206, 1.60873");
        }
        rise_transition (vudra_delay) {
          values ("0.247101, 0.286919, 0.393216, 0.659867, 1.30116",
               "0.24703, 0.286813, 0.393122, 0.659735, 1.30099",
               "0.24694, 0.286809, 0.393113, 0.659652, 1.30088",
               "0.247142, 0.286934, 0.393195, 0.659667, 1.30086",
               "0.253584, 0.292378, 0.3967, 0.660865, 1.30089");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "B_T";
        rise_power (vudra_energy) {
          values ("0.0195997, 0.0198316, 0.0203223, 0.0211663, 0.0221782",
               "0.0194895, 0.0197239, 0.02022, 0.0210705, 0.0222079",
               "0.0194067, 0.019635, 0.0201268, 0.0209872, 0.0223303",
               "0.0193831, 0.0195899, 0.0200613, 0.0209522, 0.0225047",
               "0.0199886, 0.0201672, 0.020595, 0.0214839, 0.0231513");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_F";
        sdf_cond : "A_F";
        cell_rise (vudra_delay) {
          values ("0.423913, 0.459326, 0.549084, 0.761575, 1.25571",
               "0.437226, 0.472706, 0.56262, 0.775219, 1.26919",
               "0.470075, 0.505439, 0.59534, 0.808336, 1.30269",
               "0.564797, 0.599657, 0.688929, 0.902351, 1.39864",
               "0.802176, 0.837024, 0.925995, 1.13845, 1.63535");
        }
        rise_transition (vudra_delay) {
          values ("0.247148, 0.286935, 0.393275, 0.659909, 1.30117",
               "0.24707, 0.286833, 0.393195, 0.659783, 1.30101",
               "0.247043, 0.286908, 0.393194, 0.659732, 1.30095",
               "0.24733, 0.287106, 0.393346, 0.659781, 1.30094",
               "0.253565, 0.292406, 0.396741, 0.660997, 1.30103");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "A_F";
        rise_power (vudra_energy) {
          values ("0.0215443, 0.0217776, 0.0222661, 0.0230965, 0.0241007",
               "0.02156, 0.0217987, 0.0223001, 0.0231422, 0.0242633",
               "0.0215387, 0.0217694, 0.0222706, 0.0231429, 0.0244792",
               "0.0215233, 0.0217173, 0.0221753, 0.0230846, 0.0246873",
               "0.0224355, 0.0226024, 0.0230068, 0.0238726, 0.025563");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_T";
        sdf_cond : "A_T";
        cell_rise (vudra_delay) {
          values ("0.458157, 0.493514, 0.583205, 0.795646, 1.28992",
               "0.4706, 0.506011, 0.595847, 0.808452, 1.30266",
               "0.503374, 0.538725, 0.628593, 0.8416, 1.33617",
               "0.598623, 0.633561, 0.722941, 0.936427, 1.43279",
               "0.8498, 0.884832, 0.973831, 1.1868, 1.68422");
        }
        rise_transition (vudra_delay) {
          values ("0.250001, 0.28991, 0.396198, 0.662615, 1.30359",
               "0.250044, 0.289884, 0.396132, 0.662561, 1.3035",
               "0.250066, 0.289826, 0.396147, 0.662566, 1.30349",
               "0.250176, 0.29, 0.396178, 0.662543, 1.30347",
               "0.254227, 0.293373, 0.398308, 0.66301, 1.30336");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "A_T";
        rise_power (vudra_energy) {
          values ("0.0245018, 0.0247058, 0.0251382, 0.0258903, 0.0267871",
               "0.0244234, 0.0246297, 0.0250714, 0.0258366, 0.0268638",
               "0.0244276, 0.0246294, 0.0250738, 0.0258677, 0.0271197",
               "0.0245125, 0.0246861, 0.0250985, 0.0259328, 0.027448",
               "0.0255494, 0.0257059, 0.0260863, 0.0269078, 0.028538");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("1.71511, 1.75074, 1.83075, 1.98563, 2.26649",
               "1.72274, 1.75841, 1.83847, 1.99342, 2.27432",
               "1.74938, 1.78505, 1.86514, 2.02013, 2.30107",
               "1.82812, 1.86374, 1.94376, 2.09869, 2.37962",
               "2.03717, 2.07276, 2.15268, 2.30737, 2.58813");
        }
        fall_transition (vudra_delay) {
          values ("0.260738, 0.279747, 0.327728, 0.439468, 0.694932",
               "0.260745, 0.279751, 0.327686, 0.439431, 0.694927",
               "0.260744, 0.27975, 0.327685, 0.439428, 0.694925",
               "0.260741, 0.27974, 0.327727, 0.43947, 0.694932",
               "0.260776, 0.279686, 0.327747, 0.439546, 0.69503");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0316322, 0.0318302, 0.032304, 0.0332192, 0.0344558",
               "0.0315381, 0.0317363, 0.0322097, 0.0331271, 0.0343707",
               "0.0314316, 0.03163, 0.0321052, 0.0330226, 0.034273",
               "0.0313348, 0.0315327, 0.0320054, 0.0329216, 0.0341718",
               "0.0312584, 0.0314552, 0.0319234, 0.0328209, 0.0340515");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("1.70419, 1.73987, 1.81996, 1.97495, 2.25589",
               "1.70949, 1.74524, 1.82546, 1.98059, 2.26162",
               "1.732, 1.76777, 1.84804, 2.00328, 2.28444",
               "1.80727, 1.84294, 1.92305, 2.07816, 2.35931",
               "2.03389, 2.06949, 2.14942, 2.30411, 2.58492");
        }
        fall_transition (vudra_delay) {
          values ("0.260802, 0.279785, 0.32779, 0.439531, 0.694994",
               "0.260792, 0.279785, 0.32778, 0.43952, 0.694987",
               "0.260818, 0.279755, 0.327751, 0.439492, 0.694969",
               "0.260795, 0.279769, 0.327778, 0.439521, 0.694978",
               "0.260801, 0.279785, 0.327767, 0.439588, 0.695124");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0308115, 0.0310093, 0.0314844, 0.0324031, 0.0336411",
               "0.0306842, 0.0308841, 0.0313615, 0.0322821, 0.0335282",
               "0.030526, 0.0307249, 0.0312019, 0.0321254, 0.0333801",
               "0.0303656, 0.0305634, 0.031038, 0.0319581, 0.0332136",
               "0.0302072, 0.0304039, 0.0308716, 0.0317646, 0.0329905");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.71188, 1.74778, 1.82821, 1.98351, 2.2646",
               "1.7147, 1.75086, 1.83174, 1.98756, 2.26905",
               "1.7301, 1.76616, 1.84702, 2.00303, 2.28483",
               "1.79948, 1.83519, 1.91545, 2.07091, 2.35252",
               "2.02771, 2.06328, 2.14316, 2.29778, 2.57858");
        }
        fall_transition (vudra_delay) {
          values ("0.260829, 0.279737, 0.327788, 0.439532, 0.695005",
               "0.260821, 0.279768, 0.327766, 0.439515, 0.694985",
               "0.260802, 0.279788, 0.327739, 0.439487, 0.694967",
               "0.260758, 0.279797, 0.327758, 0.439488, 0.694956",
               "0.260813, 0.279745, 0.327805, 0.439625, 0.695107");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.0311311, 0.0313366, 0.0318209, 0.0327464, 0.0339825",
               "0.0311747, 0.0313807, 0.031866, 0.0327972, 0.034046",
               "0.0309614, 0.0311653, 0.0316512, 0.0325868, 0.0338504",
               "0.0306659, 0.0308654, 0.0313411, 0.0322695, 0.0335367",
               "0.0303278, 0.0305241, 0.0309921, 0.0318858, 0.0331124");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.87018, 1.90627, 1.98698, 2.14258, 2.42357",
               "1.8764, 1.91287, 1.99425, 2.15062, 2.4322",
               "1.895, 1.93132, 2.01268, 2.16936, 2.4514",
               "1.95783, 1.99365, 2.07417, 2.2301, 2.51199",
               "2.13224, 2.16785, 2.24782, 2.40263, 2.6835");
        }
        fall_transition (vudra_delay) {
          values ("0.260784, 0.279713, 0.327712, 0.439427, 0.694972",
               "0.260785, 0.27969, 0.327728, 0.43943, 0.694973",
               "0.26077, 0.279731, 0.327718, 0.439406, 0.694961",
               "0.260749, 0.27974, 0.32772, 0.439426, 0.694955",
               "0.260733, 0.279755, 0.327718, 0.439537, 0.695104");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.0335204, 0.0337336, 0.0342288, 0.0351685, 0.0363761",
               "0.0335103, 0.0337216, 0.0342181, 0.0351645, 0.0363916",
               "0.033306, 0.0335151, 0.0340107, 0.0349611, 0.0362084",
               "0.032994, 0.0331946, 0.0336764, 0.0346153, 0.0358644",
               "0.0326216, 0.0328187, 0.0332877, 0.0341879, 0.0353983");
        }
      }
    }
    pin (P_F) {
      direction : output;
      function : "IP_F";
      max_capacitance : 0.04;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_T";
        sdf_cond : "B_T";
        cell_rise (vudra_delay) {
          values ("0.43287, 0.467741, 0.556518, 0.767783, 1.26085",
               "0.446795, 0.481725, 0.570643, 0.782066, 1.2751",
               "0.477951, 0.512853, 0.601861, 0.81364, 1.30694",
               "0.560329, 0.594947, 0.683706, 0.896074, 1.39084",
               "0.771401, 0.806024, 0.894655, 1.10672, 1.6027");
        }
        rise_transition (vudra_delay) {
          values ("0.248277, 0.287942, 0.394146, 0.660584, 1.30182",
               "0.24826, 0.28794, 0.394143, 0.660576, 1.30181",
               "0.248268, 0.288012, 0.394109, 0.66058, 1.3018",
               "0.248459, 0.288194, 0.394217, 0.660594, 1.3018",
               "0.254062, 0.292887, 0.39713, 0.661562, 1.30183");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "B_T";
        rise_power (vudra_energy) {
          values ("0.0196319, 0.0198437, 0.0202925, 0.021074, 0.0220262",
               "0.0195883, 0.0198057, 0.0202667, 0.0210614, 0.0221367",
               "0.0195332, 0.019746, 0.0202102, 0.0210281, 0.0223117",
               "0.0194248, 0.019618, 0.0200664, 0.0209309, 0.0224473",
               "0.0199574, 0.0201254, 0.0205313, 0.0213878, 0.0230235");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_F";
        sdf_cond : "B_F";
        cell_rise (vudra_delay) {
          values ("0.460998, 0.495779, 0.584216, 0.794335, 1.28549",
               "0.474624, 0.509482, 0.598149, 0.80859, 1.29977",
               "0.506639, 0.541479, 0.630284, 0.84134, 1.33302",
               "0.588693, 0.623228, 0.7118, 0.923784, 1.41764",
               "0.803128, 0.837849, 0.926932, 1.13908, 1.63487");
        }
        rise_transition (vudra_delay) {
          values ("0.249227, 0.288921, 0.395073, 0.661402, 1.30255",
               "0.24919, 0.288939, 0.395059, 0.661404, 1.30255",
               "0.249256, 0.28896, 0.395035, 0.661419, 1.30256",
               "0.249491, 0.289173, 0.395165, 0.661444, 1.30256",
               "0.25481, 0.293747, 0.398249, 0.662689, 1.30256");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "B_F";
        rise_power (vudra_energy) {
          values ("0.0212178, 0.0214154, 0.0218248, 0.0225027, 0.0232722",
               "0.0211353, 0.0213391, 0.0217663, 0.022468, 0.0233693",
               "0.0210303, 0.0212313, 0.0216664, 0.0224113, 0.0235481",
               "0.0208244, 0.0210025, 0.0214208, 0.022234, 0.0236593",
               "0.0212156, 0.0213772, 0.0217694, 0.022601, 0.0241944");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_T";
        sdf_cond : "A_T";
        cell_rise (vudra_delay) {
          values ("0.414872, 0.449599, 0.538049, 0.748937, 1.24183",
               "0.427283, 0.462043, 0.550584, 0.76156, 1.25443",
               "0.45996, 0.494618, 0.583149, 0.794439, 1.28769",
               "0.555778, 0.590129, 0.678365, 0.890231, 1.38506",
               "0.793776, 0.828203, 0.91662, 1.12807, 1.62365");
        }
        rise_transition (vudra_delay) {
          values ("0.248412, 0.288126, 0.394268, 0.660699, 1.30188",
               "0.248411, 0.288081, 0.394286, 0.660686, 1.30188",
               "0.248399, 0.288196, 0.394299, 0.660698, 1.30188",
               "0.248816, 0.288436, 0.394501, 0.660749, 1.3019",
               "0.255026, 0.293748, 0.397983, 0.662167, 1.30203");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "A_T";
        rise_power (vudra_energy) {
          values ("0.0215078, 0.0217081, 0.0221317, 0.0228848, 0.0238409",
               "0.0214779, 0.0216803, 0.0221104, 0.0228702, 0.0239459",
               "0.0214368, 0.0216316, 0.0220599, 0.0228419, 0.0241265",
               "0.021505, 0.0216777, 0.0220878, 0.0229156, 0.0244372",
               "0.0225687, 0.0227238, 0.0231006, 0.0239131, 0.0255256");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_F";
        sdf_cond : "A_F";
        cell_rise (vudra_delay) {
          values ("0.437993, 0.472951, 0.562139, 0.774481, 1.269",
               "0.450385, 0.485384, 0.57466, 0.787084, 1.28158",
               "0.483479, 0.518414, 0.607655, 0.820272, 1.31501",
               "0.579505, 0.614033, 0.7027, 0.915417, 1.41145",
               "0.825837, 0.860483, 0.948701, 1.1606, 1.6571");
        }
        rise_transition (vudra_delay) {
          values ("0.249243, 0.289031, 0.395129, 0.661484, 1.30266",
               "0.249303, 0.289022, 0.395089, 0.661503, 1.30265",
               "0.249328, 0.288985, 0.395145, 0.661514, 1.30266",
               "0.249514, 0.289238, 0.395233, 0.661548, 1.30267",
               "0.254503, 0.29334, 0.397937, 0.662328, 1.30274");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "A_F";
        rise_power (vudra_energy) {
          values ("0.0227055, 0.0229151, 0.0233767, 0.0242104, 0.0252273",
               "0.02265, 0.0228613, 0.0233283, 0.0241674, 0.0253097",
               "0.0226463, 0.0228529, 0.0233172, 0.0241701, 0.0255226",
               "0.0227233, 0.0229004, 0.023324, 0.0241864, 0.0257609",
               "0.0237159, 0.0238707, 0.0242495, 0.0250731, 0.0267173");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("1.55969, 1.59507, 1.67466, 1.82878, 2.10835",
               "1.56648, 1.60193, 1.68164, 1.83591, 2.11557",
               "1.59043, 1.6259, 1.70569, 1.8601, 2.13992",
               "1.67258, 1.70796, 1.7876, 1.94192, 2.22178",
               "1.91802, 1.95331, 2.03268, 2.18647, 2.46594");
        }
        fall_transition (vudra_delay) {
          values ("0.24947, 0.268875, 0.317569, 0.429985, 0.685612",
               "0.249425, 0.268902, 0.317557, 0.429978, 0.685613",
               "0.249483, 0.268852, 0.317561, 0.429964, 0.685586",
               "0.249475, 0.268863, 0.317563, 0.429966, 0.685577",
               "0.249442, 0.268915, 0.317583, 0.430107, 0.685755");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0298076, 0.0300014, 0.0304628, 0.0313398, 0.0324978",
               "0.0297243, 0.0299184, 0.0303795, 0.0312607, 0.032424",
               "0.0295978, 0.0297931, 0.0302582, 0.0311433, 0.0323156",
               "0.0294807, 0.0296745, 0.0301359, 0.0310203, 0.0321964",
               "0.0293953, 0.0295866, 0.0300392, 0.030893, 0.0320382");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("1.78831, 1.82385, 1.90369, 2.05811, 2.33742",
               "1.79595, 1.83175, 1.91203, 2.06694, 2.34661",
               "1.81849, 1.85439, 1.93498, 2.0904, 2.37061",
               "1.8862, 1.92174, 2.00182, 2.15695, 2.43734",
               "2.06905, 2.10437, 2.18385, 2.33787, 2.61745");
        }
        fall_transition (vudra_delay) {
          values ("0.249508, 0.268864, 0.317578, 0.42997, 0.685735",
               "0.249458, 0.26892, 0.317567, 0.429962, 0.685733",
               "0.249511, 0.268854, 0.31757, 0.429964, 0.685697",
               "0.249452, 0.268924, 0.317539, 0.429937, 0.685696",
               "0.249483, 0.268927, 0.317575, 0.430094, 0.685842");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0327557, 0.0329519, 0.0334193, 0.0343083, 0.0354179",
               "0.0325984, 0.0327984, 0.0332711, 0.034167, 0.0352919",
               "0.0324102, 0.0326112, 0.0330888, 0.0339949, 0.0351385",
               "0.0321576, 0.0323536, 0.0328224, 0.033723, 0.0348764",
               "0.0319099, 0.0321016, 0.0325566, 0.0334171, 0.0345414");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.80851, 1.84416, 1.92417, 2.07889, 2.35897",
               "1.81339, 1.8493, 1.92979, 2.08506, 2.36556",
               "1.8313, 1.86712, 1.94758, 2.10305, 2.38385",
               "1.89602, 1.93148, 2.01135, 2.16625, 2.44688",
               "2.08654, 2.12187, 2.20135, 2.35545, 2.63536");
        }
        fall_transition (vudra_delay) {
          values ("0.249487, 0.268851, 0.317553, 0.429892, 0.685447",
               "0.249488, 0.268854, 0.317554, 0.429891, 0.685453",
               "0.24947, 0.268881, 0.317551, 0.429885, 0.68545",
               "0.249431, 0.268906, 0.317524, 0.429876, 0.68545",
               "0.249424, 0.268906, 0.317583, 0.430026, 0.685599");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.0325773, 0.03278, 0.0332555, 0.0341648, 0.0353579",
               "0.0326214, 0.0328228, 0.033301, 0.0342146, 0.035421",
               "0.0324281, 0.0326292, 0.0331061, 0.0340223, 0.0352425",
               "0.0321471, 0.0323422, 0.0328097, 0.0337167, 0.0349364",
               "0.0318076, 0.032, 0.0324575, 0.0333305, 0.034516");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.76916, 1.80475, 1.88467, 2.03933, 2.31953",
               "1.77286, 1.80868, 1.88903, 2.04416, 2.32473",
               "1.7895, 1.82523, 1.90554, 2.06081, 2.34163",
               "1.85556, 1.89099, 1.97078, 2.12555, 2.40618",
               "2.0687, 2.10402, 2.18351, 2.33762, 2.6176");
        }
        fall_transition (vudra_delay) {
          values ("0.249498, 0.268888, 0.317581, 0.429921, 0.685432",
               "0.249511, 0.268862, 0.317576, 0.429916, 0.685426",
               "0.24951, 0.268861, 0.317574, 0.429913, 0.685419",
               "0.249437, 0.268925, 0.317558, 0.429908, 0.685428",
               "0.249476, 0.268929, 0.317572, 0.430031, 0.685589");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.0311235, 0.0313243, 0.0317979, 0.0327039, 0.0339162",
               "0.0311405, 0.031341, 0.0318149, 0.0327276, 0.0339518",
               "0.03092, 0.0311186, 0.0315921, 0.0325063, 0.0337419",
               "0.0306287, 0.0308234, 0.0312879, 0.0321935, 0.0334286",
               "0.0302662, 0.0304582, 0.0309145, 0.0317883, 0.0329873");
        }
      }
    }
    statetable ("A_T A_F B_T B_F", "IP_T IP_F") {
      table : "L L L L : - - : L L, H L L H : - - : H N, L H H L : - - : H N, H L H L : - - : N H, L H L H : - - : N H, H L L L : - - : N N, L H L L : - - : N N, L L H L : - - : N N, L L L H : - - : N N, H H - - : - - : X X, - - H H : - - : X X";
    }
  }
  cell (vudra_inv_1) {
    area : 4.7952;
    cell_leakage_power : 5.22369;
    leakage_power () {
      when : "!A";
      value : 6.42549;
    }
    leakage_power () {
      when : "A";
      value : 4.02189;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00252664;
      rise_capacitance : 0.00252503;
      fall_capacitance : 0.00252826;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.04;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vudra_delay) {
          values ("0.030645, 0.0452427, 0.0826047, 0.174658, 0.394808",
               "0.0448951, 0.0595191, 0.0973477, 0.189868, 0.410282",
               "0.0806329, 0.0989058, 0.136566, 0.229388, 0.450257",
               "0.147857, 0.183678, 0.245364, 0.34422, 0.565175",
               "0.266616, 0.336605, 0.457195, 0.636329, 0.892211");
        }
        rise_transition (vudra_delay) {
          values ("0.0254088, 0.0445563, 0.0959344, 0.224752, 0.534149",
               "0.0252309, 0.044657, 0.0959322, 0.224744, 0.534156",
               "0.0394091, 0.0517786, 0.0966745, 0.2247, 0.53418",
               "0.0777828, 0.0975263, 0.133332, 0.233714, 0.534167",
               "0.158426, 0.195613, 0.258478, 0.35757, 0.578807");
        }
        cell_fall (vudra_delay) {
          values ("0.0228124, 0.0324364, 0.057043, 0.117637, 0.262699",
               "0.0349461, 0.0448264, 0.0697755, 0.130678, 0.275895",
               "0.0575309, 0.0739713, 0.103655, 0.164842, 0.310336",
               "0.0910857, 0.121614, 0.176206, 0.26205, 0.409421",
               "0.128701, 0.186297, 0.287923, 0.444587, 0.674429");
        }
        fall_transition (vudra_delay) {
          values ("0.0162548, 0.0283704, 0.0603371, 0.141291, 0.336189",
               "0.0181204, 0.0283204, 0.060381, 0.14127, 0.336157",
               "0.0325275, 0.0425893, 0.0662845, 0.141356, 0.336191",
               "0.0639815, 0.0815328, 0.11381, 0.171721, 0.339614",
               "0.132524, 0.164007, 0.219034, 0.307876, 0.450725");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (vudra_energy) {
          values ("0.00552439, 0.0056605, 0.00577493, 0.00583123, 0.00585513",
               "0.00533373, 0.00548281, 0.00566042, 0.00578605, 0.00584975",
               "0.00525495, 0.00531784, 0.00548283, 0.00567016, 0.00580944",
               "0.00526292, 0.00528897, 0.00534872, 0.0054811, 0.00565816",
               "0.00554461, 0.00549485, 0.00544587, 0.00543906, 0.00550907");
        }
        fall_power (vudra_energy) {
          values ("-0.000361348, -0.000235031, -0.000169167, -0.000136298, -0.000123709",
               "-0.000776516, -0.000609193, -0.000426166, -0.000316806, -0.000266616",
               "-0.0010781, -0.000919741, -0.000697119, -0.000482216, -0.000356914",
               "-0.00115301, -0.001096, -0.000959931, -0.000732373, -0.000517181",
               "-0.000887742, -0.000929688, -0.000951313, -0.000890379, -0.00072183");
        }
      }
    }
  }
  cell (vudra_tapvpwrvgnd_1) {
    area : 1.5984;
    dont_touch : true;
    dont_use : true;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
  }
}
