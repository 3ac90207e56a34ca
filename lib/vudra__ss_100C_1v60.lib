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
      value : 11.5854;
    }
    leakage_power () {
      when : "!A & B & RESET_B & !Y";
      value : 10.3844;
    }
    leakage_power () {
      when : "A & !B & RESET_B & Y";
      value : 7.05232;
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
      capacitance : 0.00257227;
      rise_capacitance : 0.00255372;
      fall_capacitance : 0.00259083;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00278533;
      rise_capacitance : 0.00280618;
      fall_capacitance : 0.00276447;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00375951;
      rise_capacitance : 0.00377339;
      fall_capacitance : 0.00374563;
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
          values ("0.614747, 0.653641, 0.75128, 0.977613, 1.49291",
               "0.624935, 0.663884, 0.76162, 0.988015, 1.50316",
               "0.654886, 0.693778, 0.791498, 1.01815, 1.53359",
               "0.74663, 0.785046, 0.882056, 1.1088, 1.62591",
               "1.01552, 1.05365, 1.15006, 1.37632, 1.89474");
        }
        rise_transition (vudra_delay) {
          values ("0.313105, 0.354263, 0.462602, 0.730988, 1.37437",
               "0.312996, 0.354147, 0.462456, 0.73078, 1.37408",
               "0.312996, 0.354143, 0.462446, 0.73075, 1.37403",
               "0.313157, 0.354316, 0.462601, 0.730811, 1.37402",
               "0.315693, 0.356368, 0.463859, 0.731247, 1.37407");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B & RESET_B";
        rise_power (vudra_energy) {
          values ("0.025618, 0.0258872, 0.0264973, 0.0276355, 0.028848",
               "0.0255467, 0.0258192, 0.0264378, 0.0275863, 0.0290289",
               "0.0255113, 0.0257802, 0.0263978, 0.0275639, 0.0293772",
               "0.0256471, 0.025883, 0.0264487, 0.0276154, 0.0297735",
               "0.027057, 0.0272702, 0.0277912, 0.0289244, 0.0311995");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & RESET_B";
        sdf_cond : "~B & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.812308, 0.836962, 0.894025, 1.00992, 1.24035",
               "0.827234, 0.852056, 0.909404, 1.02564, 1.25628",
               "0.859791, 0.884569, 0.941938, 1.05835, 1.28918",
               "0.945837, 0.970442, 1.02753, 1.14381, 1.37477",
               "1.19104, 1.21536, 1.27189, 1.38772, 1.61902");
        }
        fall_transition (vudra_delay) {
          values ("0.178846, 0.194397, 0.236576, 0.343484, 0.604692",
               "0.178817, 0.194362, 0.236521, 0.343405, 0.604608",
               "0.178811, 0.194353, 0.236493, 0.343348, 0.604563",
               "0.178835, 0.194389, 0.236542, 0.343361, 0.604535",
               "0.179255, 0.194905, 0.237197, 0.343936, 0.604739");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B & RESET_B";
        fall_power (vudra_energy) {
          values ("0.0295445, 0.0298552, 0.0305063, 0.0314258, 0.0322217",
               "0.0295288, 0.0298472, 0.030513, 0.0314534, 0.0322595",
               "0.0294126, 0.0297311, 0.0304047, 0.0313659, 0.0321861",
               "0.029178, 0.0294875, 0.0301466, 0.0311144, 0.0319654",
               "0.0286895, 0.0289603, 0.0295469, 0.0304722, 0.0314144");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & RESET_B";
        sdf_cond : "A & RESET_B";
        cell_rise (vudra_delay) {
          values ("0.640721, 0.679854, 0.778239, 1.00613, 1.52316",
               "0.652236, 0.69142, 0.789907, 1.01792, 1.53485",
               "0.680485, 0.71963, 0.818107, 1.04634, 1.56352",
               "0.762479, 0.801237, 0.899038, 1.12711, 1.64553",
               "0.999222, 1.03759, 1.1345, 1.36161, 1.88098");
        }
        rise_transition (vudra_delay) {
          values ("0.313116, 0.354266, 0.462589, 0.730981, 1.3744",
               "0.313003, 0.354145, 0.46244, 0.730774, 1.37413",
               "0.312983, 0.35412, 0.462408, 0.730717, 1.37403",
               "0.313076, 0.354224, 0.462505, 0.730753, 1.37402",
               "0.315867, 0.356465, 0.463855, 0.731216, 1.37406");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A & RESET_B";
        rise_power (vudra_energy) {
          values ("0.0263349, 0.0266191, 0.0272779, 0.0285199, 0.0297995",
               "0.0263581, 0.0266451, 0.0273119, 0.0285682, 0.0300929",
               "0.026325, 0.0266087, 0.0272761, 0.0285499, 0.0304677",
               "0.0263147, 0.0265733, 0.0271926, 0.0284481, 0.0306946",
               "0.0271672, 0.0273937, 0.0279454, 0.0291334, 0.0314685");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & RESET_B";
        sdf_cond : "~A & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.768095, 0.792656, 0.849626, 0.96568, 1.19671",
               "0.779388, 0.804017, 0.861085, 0.977223, 1.20823",
               "0.810549, 0.835183, 0.892278, 1.0085, 1.23958",
               "0.906622, 0.931148, 0.988042, 1.10413, 1.33528",
               "1.18735, 1.21158, 1.26791, 1.38348, 1.61488");
        }
        fall_transition (vudra_delay) {
          values ("0.178952, 0.194508, 0.236684, 0.343538, 0.604737",
               "0.178827, 0.194376, 0.236529, 0.343346, 0.60448",
               "0.178819, 0.194365, 0.236514, 0.343316, 0.60445",
               "0.178857, 0.19442, 0.236599, 0.343393, 0.604474",
               "0.179318, 0.194997, 0.237346, 0.344096, 0.604777");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A & RESET_B";
        fall_power (vudra_energy) {
          values ("0.027514, 0.0278214, 0.028474, 0.0294336, 0.0303307",
               "0.0274459, 0.0277572, 0.0284155, 0.0293827, 0.0302822",
               "0.0273256, 0.0276373, 0.0282992, 0.0292742, 0.030179",
               "0.0271597, 0.0274621, 0.0281065, 0.0290731, 0.0299929",
               "0.0268171, 0.0270764, 0.0276378, 0.0285385, 0.0295225");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & B";
        sdf_cond : "A & B";
        cell_rise (vudra_delay) {
          values ("0.699366, 0.738768, 0.838155, 1.06831, 1.58716",
               "0.710403, 0.749851, 0.849327, 1.07974, 1.59887",
               "0.739731, 0.779155, 0.878609, 1.10929, 1.62907",
               "0.816131, 0.855321, 0.954181, 1.1842, 1.70475",
               "1.01288, 1.05162, 1.14946, 1.37813, 1.89879");
        }
        rise_transition (vudra_delay) {
          values ("0.312958, 0.354081, 0.46234, 0.730654, 1.374",
               "0.312963, 0.354092, 0.46235, 0.730655, 1.37399",
               "0.312964, 0.354094, 0.462354, 0.730654, 1.37399",
               "0.31299, 0.354125, 0.462398, 0.730681, 1.374",
               "0.314463, 0.355331, 0.463153, 0.730955, 1.37403");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A & B";
        rise_power (vudra_energy) {
          values ("0.0223499, 0.0226529, 0.0233795, 0.0247825, 0.0260841",
               "0.0222051, 0.0225091, 0.0232421, 0.0246634, 0.0262564",
               "0.0218712, 0.0221735, 0.0229036, 0.0243401, 0.0263998",
               "0.0213644, 0.0216516, 0.0223418, 0.0237303, 0.0261218",
               "0.0213395, 0.0215934, 0.0222103, 0.0235044, 0.0259261");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A | B";
        sdf_cond : "A | B";
        cell_fall (vudra_delay) {
          values ("2.46225, 2.49783, 2.57824, 2.7371, 3.03194",
               "2.47383, 2.50946, 2.59001, 2.74905, 3.04398",
               "2.51066, 2.54636, 2.62708, 2.78635, 3.08147",
               "2.62885, 2.66447, 2.74507, 2.90429, 3.19947",
               "2.98727, 3.02282, 3.10328, 3.26225, 3.55719");
        }
        fall_transition (vudra_delay) {
          values ("0.39825, 0.414566, 0.456358, 0.561005, 0.813128",
               "0.398287, 0.414606, 0.4564, 0.561018, 0.81314",
               "0.398341, 0.41466, 0.456447, 0.56104, 0.813143",
               "0.398499, 0.414817, 0.456578, 0.561112, 0.813164",
               "0.398897, 0.415216, 0.456915, 0.561311, 0.81328");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A | B";
        fall_power (vudra_energy) {
          values ("0.0371695, 0.0372641, 0.0375147, 0.0380531, 0.0384409",
               "0.0371649, 0.0372627, 0.0375235, 0.0380967, 0.0387625",
               "0.0371626, 0.0372646, 0.0375364, 0.0381458, 0.0391058",
               "0.0371496, 0.0372527, 0.0375291, 0.0381535, 0.0392089",
               "0.0371713, 0.037275, 0.0375532, 0.0381811, 0.039246");
        }
      }
    }
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, H H H : - : H, L L H : - : L, H L H : - : N, L H H : - : N";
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
      capacitance : 0.00253548;
      rise_capacitance : 0.00253554;
      fall_capacitance : 0.00253543;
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
          values ("0.0315281, 0.0462459, 0.0836261, 0.175641, 0.395774",
               "0.0450161, 0.0597552, 0.0976452, 0.190188, 0.410621",
               "0.0808113, 0.0989738, 0.136622, 0.229469, 0.450359",
               "0.147976, 0.183716, 0.245413, 0.344229, 0.565204",
               "0.266675, 0.336657, 0.457236, 0.636357, 0.89221");
        }
        rise_transition (vudra_delay) {
          values ("0.0247879, 0.0441333, 0.0957205, 0.224668, 0.534134",
               "0.0248263, 0.0441503, 0.0957284, 0.22467, 0.534136",
               "0.0386173, 0.0513262, 0.0963512, 0.224673, 0.534136",
               "0.0773998, 0.0969552, 0.133147, 0.233529, 0.534136",
               "0.158207, 0.195445, 0.25829, 0.357427, 0.57875");
        }
        cell_fall (vudra_delay) {
          values ("0.0234342, 0.0330675, 0.0576449, 0.118257, 0.263335",
               "0.0350697, 0.0449394, 0.069966, 0.130908, 0.276145",
               "0.057702, 0.0740773, 0.103701, 0.164911, 0.310408",
               "0.0911953, 0.121692, 0.176277, 0.262084, 0.409437",
               "0.12876, 0.186356, 0.287968, 0.444616, 0.674448");
        }
        fall_transition (vudra_delay) {
          values ("0.0153122, 0.0274758, 0.0599574, 0.141183, 0.336135",
               "0.0166815, 0.0276176, 0.0599665, 0.141189, 0.336137",
               "0.0312876, 0.0417145, 0.0657827, 0.141189, 0.336136",
               "0.063481, 0.0810329, 0.113468, 0.171441, 0.339518",
               "0.132395, 0.163901, 0.218953, 0.307731, 0.450613");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (vudra_energy) {
          values ("0.00567574, 0.00580497, 0.0058955, 0.00593879, 0.00595679",
               "0.0053964, 0.00554422, 0.00572408, 0.0058521, 0.00591712",
               "0.00526285, 0.00534916, 0.00550568, 0.00569373, 0.00583349",
               "0.00526501, 0.00528851, 0.00535552, 0.00548867, 0.00566604",
               "0.00554511, 0.00549546, 0.00544652, 0.0054396, 0.00551137");
        }
        fall_power (vudra_energy) {
          values ("-0.000484458, -0.000379428, -0.000309536, -0.000278568, -0.000265597",
               "-0.00082164, -0.000638921, -0.000453667, -0.000343827, -0.000294171",
               "-0.0010808, -0.000936026, -0.000704698, -0.000491523, -0.000367045",
               "-0.00115562, -0.00110123, -0.000963641, -0.000736609, -0.000520448",
               "-0.000889016, -0.000931022, -0.000952609, -0.000891739, -0.000723075");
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
