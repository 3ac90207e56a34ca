/* Written by char/characterise.py from the netlists of signoff extract; do not edit. */
library (vudra__tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_1v80;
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
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 3.53351;
    leakage_power () {
      when : "!A & !B & RESET_B & !Y";
      value : 2.67671;
    }
    leakage_power () {
      when : "A & B & RESET_B & Y";
      value : 6.19217;
    }
    leakage_power () {
      when : "A & !B & RESET_B & !Y";
      value : 2.86487;
    }
    leakage_power () {
      when : "!A & B & RESET_B & !Y";
      value : 2.87285;
    }
    leakage_power () {
      when : "A & !B & RESET_B & Y";
      value : 3.78387;
    }
    leakage_power () {
      when : "!A & B & RESET_B & Y";
      value : 6.20015;
    }
    leakage_power () {
      when : "!A & !B & !RESET_B & !Y";
      value : 2.66868;
    }
    leakage_power () {
      when : "A & !B & !RESET_B & !Y";
      value : 2.67658;
    }
    leakage_power () {
      when : "!A & B & !RESET_B & !Y";
      value : 2.67105;
    }
    leakage_power () {
      when : "A & B & !RESET_B & !Y";
      value : 2.72822;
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
      capacitance : 0.00264016;
      rise_capacitance : 0.00262239;
      fall_capacitance : 0.00265792;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00285402;
      rise_capacitance : 0.00287903;
      fall_capacitance : 0.00282901;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00385828;
      rise_capacitance : 0.00387166;
      fall_capacitance : 0.00384491;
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
          values ("0.355342, 0.381155, 0.446553, 0.599864, 0.951367",
               "0.365095, 0.390907, 0.456333, 0.609729, 0.961236",
               "0.392636, 0.418248, 0.483365, 0.636785, 0.988853",
               "0.474792, 0.500055, 0.56455, 0.717684, 1.07099",
               "0.653368, 0.678759, 0.74341, 0.897049, 1.25019");
        }
        rise_transition (vudra_delay) {
          values ("0.207161, 0.235908, 0.311811, 0.50085, 0.954316",
               "0.20715, 0.235844, 0.311819, 0.500742, 0.954166",
               "0.207169, 0.23587, 0.311855, 0.500756, 0.954166",
               "0.207582, 0.236237, 0.312102, 0.500826, 0.954172",
               "0.214061, 0.242177, 0.317598, 0.504308, 0.95532");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B & RESET_B";
        rise_power (vudra_energy) {
          values ("0.0314214, 0.0317885, 0.0326236, 0.0341818, 0.036914",
               "0.0312973, 0.0316663, 0.0325091, 0.0340854, 0.0368431",
               "0.0313506, 0.031689, 0.0324846, 0.0340595, 0.0369052",
               "0.0320208, 0.0323118, 0.0330246, 0.0345658, 0.0375888",
               "0.0349916, 0.0352663, 0.0359315, 0.0373874, 0.0404128");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & RESET_B";
        sdf_cond : "~B & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.505037, 0.520632, 0.556665, 0.629407, 0.771398",
               "0.517322, 0.532963, 0.569075, 0.641998, 0.784125",
               "0.544629, 0.560187, 0.596201, 0.669147, 0.811383",
               "0.623009, 0.638353, 0.67408, 0.746725, 0.888967",
               "0.850268, 0.865617, 0.901237, 0.973885, 1.11658");
        }
        fall_transition (vudra_delay) {
          values ("0.112926, 0.121923, 0.146573, 0.20933, 0.362583",
               "0.112939, 0.121971, 0.146564, 0.209242, 0.36258",
               "0.112919, 0.121951, 0.146541, 0.209229, 0.362547",
               "0.113042, 0.122105, 0.146736, 0.209311, 0.36258",
               "0.116577, 0.125346, 0.149404, 0.21108, 0.363224");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B & RESET_B";
        fall_power (vudra_energy) {
          values ("0.0379313, 0.0383119, 0.0391071, 0.0402441, 0.041249",
               "0.0377896, 0.0381728, 0.0389817, 0.0401354, 0.0411534",
               "0.0374924, 0.0378696, 0.0386783, 0.0398572, 0.0408927",
               "0.0369983, 0.0373509, 0.0381143, 0.039278, 0.0403701",
               "0.0361558, 0.0364525, 0.0371244, 0.0382628, 0.039531");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & RESET_B";
        sdf_cond : "A & RESET_B";
        cell_rise (vudra_delay) {
          values ("0.369726, 0.395684, 0.461534, 0.615857, 0.96856",
               "0.379774, 0.405727, 0.471614, 0.626037, 0.978726",
               "0.403733, 0.429544, 0.495196, 0.649623, 1.00276",
               "0.473306, 0.498756, 0.563676, 0.717544, 1.07158",
               "0.630207, 0.655874, 0.721098, 0.875551, 1.22964");
        }
        rise_transition (vudra_delay) {
          values ("0.207207, 0.235903, 0.311886, 0.500866, 0.954363",
               "0.207102, 0.235853, 0.311738, 0.50075, 0.954185",
               "0.207123, 0.235805, 0.311812, 0.500756, 0.954173",
               "0.207514, 0.236164, 0.312017, 0.500791, 0.954172",
               "0.214234, 0.242521, 0.317948, 0.504686, 0.955461");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A & RESET_B";
        rise_power (vudra_energy) {
          values ("0.0324244, 0.0328095, 0.0337035, 0.0353918, 0.0382734",
               "0.0324507, 0.0328339, 0.0337311, 0.0354364, 0.0383408",
               "0.0324107, 0.0327769, 0.0336448, 0.0353528, 0.0383369",
               "0.032751, 0.0330652, 0.0338331, 0.035469, 0.0385825",
               "0.0348613, 0.0351479, 0.0358432, 0.0373622, 0.0404748");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & RESET_B";
        sdf_cond : "~A & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.475349, 0.490804, 0.526657, 0.599366, 0.741635",
               "0.484873, 0.500333, 0.536235, 0.609001, 0.751272",
               "0.515359, 0.530823, 0.566653, 0.639419, 0.78172",
               "0.609333, 0.624634, 0.660255, 0.732782, 0.875071",
               "0.883041, 0.898092, 0.933323, 1.00555, 1.14816");
        }
        fall_transition (vudra_delay) {
          values ("0.113038, 0.12204, 0.146679, 0.209401, 0.362643",
               "0.112976, 0.122018, 0.146616, 0.209159, 0.362482",
               "0.1129, 0.121937, 0.146559, 0.209213, 0.362458",
               "0.112999, 0.122036, 0.146706, 0.209396, 0.362498",
               "0.115674, 0.12446, 0.148724, 0.210788, 0.363081");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A & RESET_B";
        fall_power (vudra_energy) {
          values ("0.0352773, 0.0356485, 0.0364403, 0.0376231, 0.0387524",
               "0.0350113, 0.0353847, 0.0361835, 0.0373738, 0.0385064",
               "0.034799, 0.0351652, 0.0359596, 0.0371593, 0.0383",
               "0.0345045, 0.0348467, 0.0355942, 0.0367596, 0.0379362",
               "0.0338911, 0.0341668, 0.034801, 0.0359102, 0.0372451");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & B";
        sdf_cond : "A & B";
        cell_rise (vudra_delay) {
          values ("0.403409, 0.429524, 0.495989, 0.651776, 1.0058",
               "0.413234, 0.439364, 0.505887, 0.661926, 1.01625",
               "0.436976, 0.463038, 0.52941, 0.685433, 1.0403",
               "0.491839, 0.51761, 0.583294, 0.738473, 1.09375",
               "0.616366, 0.642379, 0.708214, 0.863163, 1.21821");
        }
        rise_transition (vudra_delay) {
          values ("0.20711, 0.235844, 0.311735, 0.500695, 0.954165",
               "0.207152, 0.235837, 0.311769, 0.500721, 0.954168",
               "0.207114, 0.23585, 0.311736, 0.500691, 0.954166",
               "0.207282, 0.23596, 0.311861, 0.500744, 0.954171",
               "0.214236, 0.24244, 0.317184, 0.503582, 0.954845");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A & B";
        rise_power (vudra_energy) {
          values ("0.0276, 0.0279918, 0.0289644, 0.0308653, 0.0339196",
               "0.0270688, 0.0274729, 0.0284511, 0.0303643, 0.0334743",
               "0.0264209, 0.0268187, 0.0277792, 0.0296935, 0.0329006",
               "0.0259093, 0.0262656, 0.0271326, 0.0289336, 0.0321996",
               "0.0266718, 0.0269859, 0.0277527, 0.0294132, 0.0326756");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A | B";
        sdf_cond : "A | B";
        cell_fall (vudra_delay) {
          values ("1.5439, 1.56609, 1.61575, 1.71152, 1.8889",
               "1.55606, 1.57832, 1.62815, 1.72409, 1.90161",
               "1.59315, 1.61542, 1.6653, 1.76136, 1.93902",
               "1.71394, 1.73611, 1.78582, 1.8817, 2.05926",
               "2.07645, 2.0986, 2.14825, 2.24401, 2.42141");
        }
        fall_transition (vudra_delay) {
          values ("0.269759, 0.27541, 0.292403, 0.349949, 0.493198",
               "0.269772, 0.275379, 0.292394, 0.349967, 0.49318",
               "0.269773, 0.275386, 0.292387, 0.349979, 0.493205",
               "0.269772, 0.275368, 0.292401, 0.350033, 0.493234",
               "0.269773, 0.275383, 0.292395, 0.35024, 0.493384");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A | B";
        fall_power (vudra_energy) {
          values ("0.048297, 0.0483592, 0.0485997, 0.04927, 0.0505338",
               "0.0484328, 0.0484972, 0.0487419, 0.0494225, 0.0506901",
               "0.0483799, 0.0484446, 0.0486892, 0.0493735, 0.0506495",
               "0.0482554, 0.0483189, 0.0485609, 0.0492435, 0.0505253",
               "0.0481986, 0.0482618, 0.0485036, 0.0491796, 0.0504416");
        }
      }
    }
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, H H H : - : H, L L H : - : L, H L H : - : N, L H H : - : N";
    }
  }
  cell (vudra_drprop_1) {
    area : 38.3616;
    cell_leakage_power : 5.30387;
    leakage_power () {
      when : "!A_T & !A_F & !B_T & !B_F & !P_T & !P_F";
      value : 5.3656;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & B_F & P_T & !P_F";
      value : 4.35724;
    }
    leakage_power () {
      when : "!A_T & A_F & B_T & !B_F & P_T & !P_F";
      value : 6.78934;
    }
    leakage_power () {
      when : "A_T & !A_F & B_T & !B_F & !P_T & P_F";
      value : 6.78991;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & B_F & !P_T & P_F";
      value : 4.37727;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & !B_F & !P_T & !P_F";
      value : 5.76147;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & !B_F & P_T & !P_F";
      value : 4.28205;
    }
    leakage_power () {
      when : "A_T & !A_F & !B_T & !B_F & !P_T & P_F";
      value : 6.71634;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & !B_F & !P_T & !P_F";
      value : 5.76152;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & !B_F & P_T & !P_F";
      value : 4.30076;
    }
    leakage_power () {
      when : "!A_T & A_F & !B_T & !B_F & !P_T & P_F";
      value : 4.27403;
    }
    leakage_power () {
      when : "!A_T & !A_F & B_T & !B_F & !P_T & !P_F";
      value : 5.74729;
    }
    leakage_power () {
      when : "!A_T & !A_F & B_T & !B_F & P_T & !P_F";
      value : 6.7978;
    }
    leakage_power () {
      when : "!A_T & !A_F & B_T & !B_F & !P_T & P_F";
      value : 4.36104;
    }
    leakage_power () {
      when : "!A_T & !A_F & !B_T & B_F & !P_T & !P_F";
      value : 5.74722;
    }
    leakage_power () {
      when : "!A_T & !A_F & !B_T & B_F & P_T & !P_F";
      value : 4.35609;
    }
    leakage_power () {
      when : "!A_T & !A_F & !B_T & B_F & !P_T & P_F";
      value : 4.38075;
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
      capacitance : 0.00448476;
      rise_capacitance : 0.00448058;
      fall_capacitance : 0.00448894;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A_F) {
      direction : input;
      capacitance : 0.00476487;
      rise_capacitance : 0.00476598;
      fall_capacitance : 0.00476376;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B_T) {
      direction : input;
      capacitance : 0.00520096;
      rise_capacitance : 0.00506589;
      fall_capacitance : 0.00533602;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B_F) {
      direction : input;
      capacitance : 0.00474757;
      rise_capacitance : 0.00462142;
      fall_capacitance : 0.00487373;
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
          values ("0.284121, 0.308215, 0.369999, 0.51738, 0.859713",
               "0.295907, 0.320005, 0.381804, 0.529198, 0.871484",
               "0.320759, 0.34476, 0.406418, 0.553865, 0.896408",
               "0.386573, 0.410229, 0.471272, 0.618388, 0.961704",
               "0.519036, 0.54287, 0.603935, 0.750692, 1.09403");
        }
        rise_transition (vudra_delay) {
          values ("0.170415, 0.198418, 0.273364, 0.461416, 0.913604",
               "0.170277, 0.198307, 0.273296, 0.461342, 0.913507",
               "0.170335, 0.198369, 0.27325, 0.461313, 0.91348",
               "0.170668, 0.198562, 0.273398, 0.461337, 0.913477",
               "0.176693, 0.203928, 0.27743, 0.463553, 0.914182");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "B_F";
        rise_power (vudra_energy) {
          values ("0.027044, 0.0273611, 0.0280772, 0.0293919, 0.0316402",
               "0.0270872, 0.0273994, 0.0281118, 0.0294272, 0.0316815",
               "0.0271432, 0.0274445, 0.0281418, 0.0294682, 0.031771",
               "0.0274263, 0.0276819, 0.0282999, 0.029593, 0.0320146",
               "0.0288519, 0.0290806, 0.029632, 0.0308306, 0.0332701");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_T";
        sdf_cond : "B_T";
        cell_rise (vudra_delay) {
          values ("0.265032, 0.289091, 0.350572, 0.497032, 0.838034",
               "0.276169, 0.300198, 0.361658, 0.50812, 0.849092",
               "0.300663, 0.324525, 0.385796, 0.532404, 0.873823",
               "0.363461, 0.386998, 0.447758, 0.594309, 0.936685",
               "0.483008, 0.506848, 0.567896, 0.714606, 1.05771");
        }
        rise_transition (vudra_delay) {
          values ("0.168781, 0.196841, 0.271915, 0.460184, 0.912591",
               "0.168613, 0.196708, 0.271806, 0.460044, 0.912417",
               "0.168728, 0.1968, 0.271781, 0.460015, 0.912371",
               "0.169756, 0.197553, 0.272092, 0.460056, 0.912369",
               "0.177191, 0.204261, 0.277415, 0.463348, 0.913607");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "B_T";
        rise_power (vudra_energy) {
          values ("0.0245555, 0.0248917, 0.0256094, 0.0268557, 0.028989",
               "0.0243155, 0.0246482, 0.0253666, 0.0266238, 0.0287765",
               "0.0242308, 0.0245376, 0.0252277, 0.0265038, 0.0287283",
               "0.02449, 0.0247554, 0.0253882, 0.0266782, 0.0290511",
               "0.0259347, 0.0261712, 0.0267393, 0.0279625, 0.0304092");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_F";
        sdf_cond : "A_F";
        cell_rise (vudra_delay) {
          values ("0.258417, 0.282492, 0.343966, 0.490291, 0.831063",
               "0.269748, 0.293819, 0.355358, 0.501825, 0.842592",
               "0.29842, 0.322214, 0.383432, 0.530167, 0.871753",
               "0.374524, 0.397938, 0.45848, 0.60493, 0.947695",
               "0.510426, 0.533938, 0.594419, 0.740555, 1.08347");
        }
        rise_transition (vudra_delay) {
          values ("0.168774, 0.196847, 0.271862, 0.460134, 0.912535",
               "0.168751, 0.1968, 0.271856, 0.460084, 0.912432",
               "0.16882, 0.196872, 0.271873, 0.460077, 0.912415",
               "0.16976, 0.197564, 0.272167, 0.460113, 0.912421",
               "0.177432, 0.204282, 0.277344, 0.463553, 0.913877");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "A_F";
        rise_power (vudra_energy) {
          values ("0.0268769, 0.0272131, 0.0279278, 0.0291558, 0.0312623",
               "0.026841, 0.0271773, 0.0279018, 0.0291531, 0.0312755",
               "0.0267909, 0.0270879, 0.0277708, 0.0290655, 0.0313119",
               "0.0272188, 0.0274688, 0.0280744, 0.0293551, 0.0317845",
               "0.029092, 0.0293181, 0.0298605, 0.0310398, 0.0334667");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_T";
        sdf_cond : "A_T";
        cell_rise (vudra_delay) {
          values ("0.276538, 0.300498, 0.361752, 0.507774, 0.848285",
               "0.287367, 0.311321, 0.372631, 0.518808, 0.859386",
               "0.316245, 0.339972, 0.400996, 0.547375, 0.888641",
               "0.396474, 0.419911, 0.480454, 0.626769, 0.969312",
               "0.547222, 0.570739, 0.631191, 0.777128, 1.12001");
        }
        rise_transition (vudra_delay) {
          values ("0.170443, 0.198459, 0.273364, 0.461412, 0.913559",
               "0.170386, 0.198379, 0.273366, 0.461387, 0.913517",
               "0.170453, 0.198457, 0.273388, 0.461393, 0.913521",
               "0.170915, 0.198736, 0.27347, 0.461342, 0.913483",
               "0.176658, 0.203748, 0.27689, 0.463644, 0.914489");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "A_T";
        rise_power (vudra_energy) {
          values ("0.0304056, 0.0307003, 0.0313389, 0.032467, 0.0344768",
               "0.0302913, 0.0305885, 0.0312385, 0.0323914, 0.0344217",
               "0.030314, 0.0305764, 0.0311843, 0.0323669, 0.0345031",
               "0.0307988, 0.0310262, 0.0315812, 0.0327757, 0.0351036",
               "0.0329086, 0.0331233, 0.0336387, 0.0347652, 0.037115");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("1.0464, 1.06869, 1.119, 1.21689, 1.39355",
               "1.05384, 1.07616, 1.12651, 1.22446, 1.40116",
               "1.07938, 1.10167, 1.152, 1.24994, 1.42666",
               "1.15053, 1.17278, 1.22303, 1.32087, 1.49753",
               "1.34365, 1.36586, 1.41598, 1.51358, 1.69012");
        }
        fall_transition (vudra_delay) {
          values ("0.166909, 0.178124, 0.206642, 0.273188, 0.42465",
               "0.166836, 0.178149, 0.206588, 0.273199, 0.424672",
               "0.166872, 0.178144, 0.206613, 0.273201, 0.424668",
               "0.166887, 0.178137, 0.206631, 0.273211, 0.424678",
               "0.166851, 0.17818, 0.206685, 0.273392, 0.424864");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0401718, 0.0403971, 0.0409648, 0.0421137, 0.0437177",
               "0.0399974, 0.040223, 0.0407891, 0.0419431, 0.0435465",
               "0.0398577, 0.0400826, 0.0406497, 0.0417992, 0.0434034",
               "0.0397366, 0.0399606, 0.0405246, 0.0416651, 0.0432621",
               "0.0396445, 0.039861, 0.0403972, 0.0414825, 0.043035");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("1.03826, 1.0606, 1.111, 1.209, 1.38573",
               "1.04349, 1.06589, 1.11639, 1.21451, 1.39134",
               "1.06586, 1.08823, 1.13868, 1.23682, 1.41371",
               "1.13941, 1.16168, 1.21196, 1.30986, 1.48662",
               "1.36145, 1.38365, 1.43374, 1.53127, 1.70778");
        }
        fall_transition (vudra_delay) {
          values ("0.166883, 0.178181, 0.206632, 0.273241, 0.424718",
               "0.16687, 0.178177, 0.206617, 0.273234, 0.424712",
               "0.166949, 0.1781, 0.206679, 0.273198, 0.424702",
               "0.166935, 0.178141, 0.20668, 0.273236, 0.42471",
               "0.166948, 0.178187, 0.206784, 0.273454, 0.424954");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0390411, 0.0392669, 0.0398387, 0.0409941, 0.0425995",
               "0.0388062, 0.039035, 0.039608, 0.040766, 0.0423737",
               "0.0385766, 0.0388017, 0.0393726, 0.0405324, 0.0421419",
               "0.0383487, 0.0385714, 0.0391349, 0.0402792, 0.0418773",
               "0.0381784, 0.0383931, 0.0389258, 0.0399899, 0.0415224");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.04486, 1.06749, 1.1183, 1.2167, 1.39367",
               "1.04586, 1.06861, 1.1197, 1.21848, 1.39576",
               "1.06262, 1.08513, 1.13592, 1.23456, 1.41191",
               "1.13371, 1.15596, 1.20623, 1.30419, 1.48112",
               "1.3697, 1.39188, 1.4419, 1.53926, 1.71555");
        }
        fall_transition (vudra_delay) {
          values ("0.166958, 0.178123, 0.206688, 0.273226, 0.424708",
               "0.16691, 0.178148, 0.206645, 0.273201, 0.42472",
               "0.166909, 0.178149, 0.206643, 0.273188, 0.424708",
               "0.166898, 0.178163, 0.206642, 0.273231, 0.424715",
               "0.166971, 0.178144, 0.206788, 0.273468, 0.425002");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.0394391, 0.0396795, 0.0402675, 0.0414389, 0.0430462",
               "0.0393606, 0.0395984, 0.0401867, 0.0413656, 0.0429815",
               "0.0389805, 0.0392113, 0.0397922, 0.040971, 0.0425948",
               "0.0385203, 0.0387437, 0.0393064, 0.0404575, 0.0420662",
               "0.0382451, 0.03846, 0.0389894, 0.040044, 0.0415565");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.14925, 1.17208, 1.22322, 1.32194, 1.4989",
               "1.15218, 1.17519, 1.22673, 1.32601, 1.50346",
               "1.1674, 1.19008, 1.24123, 1.34038, 1.518",
               "1.22015, 1.24246, 1.29288, 1.39114, 1.56824",
               "1.37599, 1.39819, 1.4483, 1.54583, 1.72226");
        }
        fall_transition (vudra_delay) {
          values ("0.166852, 0.178147, 0.206607, 0.273144, 0.42472",
               "0.166893, 0.178149, 0.206589, 0.27316, 0.424713",
               "0.166921, 0.178118, 0.206627, 0.273181, 0.424719",
               "0.166899, 0.178133, 0.206631, 0.273203, 0.424743",
               "0.166914, 0.178182, 0.206738, 0.273455, 0.424997");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.0426649, 0.0429174, 0.0435243, 0.0447215, 0.0462973",
               "0.0425659, 0.0428115, 0.0434202, 0.0446216, 0.0462087",
               "0.0421218, 0.0423602, 0.0429541, 0.0441497, 0.0457406",
               "0.0416104, 0.0418352, 0.0424047, 0.0435643, 0.0451312",
               "0.0411507, 0.0413642, 0.0418929, 0.0429574, 0.0444547");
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
          values ("0.263658, 0.287359, 0.348145, 0.4936, 0.833606",
               "0.274625, 0.298338, 0.359203, 0.504815, 0.844887",
               "0.298625, 0.322194, 0.382945, 0.528871, 0.86952",
               "0.361789, 0.385066, 0.44535, 0.591307, 0.933121",
               "0.483604, 0.507174, 0.567689, 0.713538, 1.05578");
        }
        rise_transition (vudra_delay) {
          values ("0.169985, 0.197997, 0.273032, 0.461237, 0.91361",
               "0.169933, 0.197999, 0.272963, 0.461215, 0.913614",
               "0.170045, 0.198076, 0.273037, 0.46124, 0.91362",
               "0.170953, 0.19878, 0.27333, 0.461279, 0.913614",
               "0.177731, 0.20478, 0.277814, 0.463653, 0.914328");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "B_T";
        rise_power (vudra_energy) {
          values ("0.0246726, 0.0249781, 0.0256344, 0.0267892, 0.0288305",
               "0.0246275, 0.0249324, 0.0255974, 0.0267724, 0.0288314",
               "0.0244803, 0.0247647, 0.025415, 0.0266346, 0.0287817",
               "0.0246201, 0.0248652, 0.0254602, 0.0267007, 0.0290209",
               "0.0260203, 0.0262416, 0.0267795, 0.0279528, 0.0303363");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_F";
        sdf_cond : "B_F";
        cell_rise (vudra_delay) {
          values ("0.279199, 0.3028, 0.363296, 0.507941, 0.84658",
               "0.290305, 0.313925, 0.374541, 0.519453, 0.858222",
               "0.31465, 0.338082, 0.398523, 0.543845, 0.883454",
               "0.378079, 0.401314, 0.461482, 0.607169, 0.948496",
               "0.505334, 0.528878, 0.589325, 0.735028, 1.07734");
        }
        rise_transition (vudra_delay) {
          values ("0.170415, 0.198461, 0.273386, 0.461574, 0.913923",
               "0.170482, 0.198483, 0.273436, 0.461581, 0.913912",
               "0.170503, 0.198478, 0.273456, 0.461571, 0.913904",
               "0.171638, 0.199292, 0.273783, 0.461622, 0.913918",
               "0.177308, 0.20441, 0.277397, 0.46375, 0.914702");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "B_F";
        rise_power (vudra_energy) {
          values ("0.026561, 0.0268471, 0.0274542, 0.0284837, 0.0303263",
               "0.0264116, 0.0266973, 0.0273169, 0.0283822, 0.0302491",
               "0.0262555, 0.0265162, 0.0271144, 0.0282395, 0.0302317",
               "0.0261827, 0.0264177, 0.0269878, 0.0281805, 0.0304199",
               "0.02743, 0.0276437, 0.0281633, 0.0293034, 0.03164");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_T";
        sdf_cond : "A_T";
        cell_rise (vudra_delay) {
          values ("0.252941, 0.276535, 0.337085, 0.482252, 0.822121",
               "0.263673, 0.287255, 0.347815, 0.49309, 0.833053",
               "0.2924, 0.315759, 0.37611, 0.521656, 0.862323",
               "0.368617, 0.39174, 0.451674, 0.597135, 0.938784",
               "0.504711, 0.528035, 0.588099, 0.733478, 1.07557");
        }
        rise_transition (vudra_delay) {
          values ("0.170035, 0.19804, 0.273085, 0.461268, 0.913626",
               "0.170039, 0.198095, 0.273055, 0.461277, 0.913646",
               "0.170059, 0.198125, 0.273081, 0.461268, 0.913638",
               "0.171529, 0.199153, 0.273594, 0.461391, 0.913667",
               "0.178463, 0.205313, 0.278163, 0.46434, 0.914958");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "A_T";
        rise_power (vudra_energy) {
          values ("0.0268147, 0.0271043, 0.027727, 0.0288427, 0.0308683",
               "0.0267281, 0.0270143, 0.0276374, 0.0287659, 0.0308116",
               "0.0266701, 0.0269259, 0.0275228, 0.0286945, 0.0308484",
               "0.0272023, 0.027426, 0.0279738, 0.0291532, 0.0314598",
               "0.0292786, 0.0294899, 0.0299994, 0.0311153, 0.0334426");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_F";
        sdf_cond : "A_F";
        cell_rise (vudra_delay) {
          values ("0.265803, 0.289491, 0.350412, 0.496435, 0.837331",
               "0.276702, 0.300389, 0.361334, 0.507429, 0.848364",
               "0.305964, 0.329455, 0.390125, 0.536274, 0.877696",
               "0.385658, 0.408834, 0.468923, 0.614741, 0.956992",
               "0.530469, 0.553809, 0.613975, 0.759669, 1.10206");
        }
        rise_transition (vudra_delay) {
          values ("0.170516, 0.198523, 0.27347, 0.461628, 0.913969",
               "0.170452, 0.198434, 0.273461, 0.461618, 0.91396",
               "0.17056, 0.198551, 0.273509, 0.46164, 0.913975",
               "0.171215, 0.199, 0.273731, 0.46167, 0.913978",
               "0.177911, 0.204933, 0.278242, 0.464641, 0.915231");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "A_F";
        rise_power (vudra_energy) {
          values ("0.0282559, 0.0285505, 0.0292107, 0.0304236, 0.0325615",
               "0.0281949, 0.0284919, 0.0291584, 0.0303843, 0.0325381",
               "0.0282239, 0.028491, 0.0291178, 0.0303514, 0.0325815",
               "0.0287709, 0.0289959, 0.0295507, 0.030755, 0.0331159",
               "0.0307766, 0.0309852, 0.0314911, 0.0326095, 0.0349579");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("0.946577, 0.968751, 1.01886, 1.11637, 1.29227",
               "0.952941, 0.975168, 1.02539, 1.12303, 1.29904",
               "0.978011, 1.0002, 1.0504, 1.14808, 1.32417",
               "1.06055, 1.08264, 1.13263, 1.23007, 1.40604",
               "1.30707, 1.32907, 1.3788, 1.47571, 1.65128");
        }
        fall_transition (vudra_delay) {
          values ("0.159573, 0.171219, 0.200212, 0.267392, 0.419211",
               "0.159626, 0.171188, 0.200267, 0.267417, 0.419181",
               "0.159562, 0.171221, 0.200203, 0.267381, 0.419192",
               "0.159602, 0.171208, 0.200235, 0.26741, 0.419208",
               "0.159696, 0.171245, 0.200446, 0.267707, 0.419432");
        }
      }
      internal_power () {
        related_pin : "A_T";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0377324, 0.0379558, 0.0385121, 0.0396167, 0.0411123",
               "0.0375681, 0.0377927, 0.0383509, 0.0394605, 0.0409605",
               "0.037384, 0.0376084, 0.0381688, 0.0392819, 0.0407891",
               "0.0372452, 0.0374661, 0.0380171, 0.0391167, 0.0406169",
               "0.037274, 0.0374841, 0.0379958, 0.0390039, 0.0404302");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B_T & !B_F";
        sdf_cond : "~B_T & ~B_F";
        cell_fall (vudra_delay) {
          values ("1.09547, 1.11786, 1.1683, 1.26613, 1.44195",
               "1.101, 1.12361, 1.17448, 1.27282, 1.44904",
               "1.11969, 1.14218, 1.193, 1.29153, 1.4681",
               "1.17793, 1.20009, 1.25026, 1.34808, 1.52435",
               "1.33993, 1.36197, 1.4118, 1.5089, 1.68459");
        }
        fall_transition (vudra_delay) {
          values ("0.159572, 0.171242, 0.200204, 0.267385, 0.419317",
               "0.159561, 0.171232, 0.200245, 0.267417, 0.419285",
               "0.159639, 0.171188, 0.200298, 0.267425, 0.419249",
               "0.159605, 0.171242, 0.200261, 0.267398, 0.419326",
               "0.159641, 0.171321, 0.200434, 0.267689, 0.419561");
        }
      }
      internal_power () {
        related_pin : "A_F";
        when : "!B_T & !B_F";
        fall_power (vudra_energy) {
          values ("0.0416348, 0.0418663, 0.0424375, 0.0435582, 0.044989",
               "0.0413946, 0.0416309, 0.0422105, 0.0433463, 0.0447898",
               "0.0409971, 0.041229, 0.0418079, 0.04295, 0.0444069",
               "0.0406268, 0.0408499, 0.0414082, 0.0425171, 0.0439654",
               "0.0403407, 0.0405488, 0.0410595, 0.0420756, 0.0434765");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.1097, 1.13219, 1.18282, 1.28093, 1.45728",
               "1.11195, 1.13456, 1.18545, 1.28393, 1.46061",
               "1.1284, 1.15078, 1.20138, 1.29975, 1.47652",
               "1.18666, 1.2088, 1.25891, 1.35664, 1.533",
               "1.36886, 1.39091, 1.44076, 1.53794, 1.71383");
        }
        fall_transition (vudra_delay) {
          values ("0.159664, 0.171135, 0.200296, 0.267349, 0.419072",
               "0.15959, 0.171203, 0.200258, 0.267361, 0.419053",
               "0.159581, 0.171211, 0.200236, 0.267358, 0.419066",
               "0.159635, 0.171219, 0.200278, 0.267338, 0.419137",
               "0.159653, 0.171279, 0.200403, 0.267589, 0.419375");
        }
      }
      internal_power () {
        related_pin : "B_T";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.0414273, 0.0416675, 0.0422502, 0.0434081, 0.0449615",
               "0.04134, 0.0415779, 0.0421618, 0.0433252, 0.0448838",
               "0.0409846, 0.0412151, 0.0417905, 0.0429457, 0.044509",
               "0.0405212, 0.0407441, 0.0412991, 0.0424275, 0.0439696",
               "0.0401092, 0.0403208, 0.0408405, 0.0418822, 0.0433579");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & !A_F";
        sdf_cond : "~A_T & ~A_F";
        cell_fall (vudra_delay) {
          values ("1.0825, 1.10493, 1.15545, 1.25348, 1.42988",
               "1.08429, 1.10682, 1.15758, 1.25594, 1.43263",
               "1.10067, 1.12299, 1.17347, 1.27168, 1.44841",
               "1.16527, 1.1874, 1.23748, 1.33515, 1.51151",
               "1.37941, 1.40145, 1.45129, 1.54845, 1.72436");
        }
        fall_transition (vudra_delay) {
          values ("0.159668, 0.171223, 0.200292, 0.267326, 0.419091",
               "0.15967, 0.171155, 0.200312, 0.267366, 0.419061",
               "0.159664, 0.171161, 0.200304, 0.267376, 0.419041",
               "0.159673, 0.1712, 0.200315, 0.267376, 0.419099",
               "0.159644, 0.171292, 0.200396, 0.267597, 0.419375");
        }
      }
      internal_power () {
        related_pin : "B_F";
        when : "!A_T & !A_F";
        fall_power (vudra_energy) {
          values ("0.03949, 0.0397274, 0.0403045, 0.0414606, 0.0430396",
               "0.0393574, 0.0395906, 0.0401713, 0.0413312, 0.0429153",
               "0.0389926, 0.0392228, 0.0397941, 0.0409461, 0.0425329",
               "0.038511, 0.0387328, 0.0392888, 0.0404171, 0.0419845",
               "0.0380982, 0.0383098, 0.038833, 0.0398736, 0.041362");
        }
      }
    }
    statetable ("A_T A_F B_T B_F", "IP_T IP_F") {
      table : "L L L L : - - : L L, H L L H : - - : H N, L H H L : - - : H N, H L H L : - - : N H, L H L H : - - : N H, H L L L : - - : N N, L H L L : - - : N N, L L H L : - - : N N, L L L H : - - : N N, H H - - : - - : X X, - - H H : - - : X X";
    }
  }
  cell (vudra_inv_1) {
    area : 4.7952;
    cell_leakage_power : 1.39992;
    leakage_power () {
      when : "!A";
      value : 0.137744;
    }
    leakage_power () {
      when : "A";
      value : 2.6621;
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
      capacitance : 0.00257368;
      rise_capacitance : 0.00257156;
      fall_capacitance : 0.00257579;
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
          values ("0.0218922, 0.0326705, 0.0601892, 0.127297, 0.287479",
               "0.0357418, 0.046272, 0.0738055, 0.141282, 0.301777",
               "0.0635086, 0.0802652, 0.110725, 0.178034, 0.338817",
               "0.113934, 0.145037, 0.19994, 0.285666, 0.446042",
               "0.209216, 0.263714, 0.363417, 0.518983, 0.746681");
        }
        rise_transition (vudra_delay) {
          values ("0.0179656, 0.0321099, 0.0698903, 0.164687, 0.392523",
               "0.0204998, 0.0324596, 0.0699243, 0.164702, 0.392523",
               "0.0359428, 0.0462135, 0.0748211, 0.16471, 0.392523",
               "0.0676657, 0.0865021, 0.12053, 0.188012, 0.393456",
               "0.127965, 0.163787, 0.225893, 0.320428, 0.480407");
        }
        cell_fall (vudra_delay) {
          values ("0.0154293, 0.0218229, 0.0379444, 0.0774178, 0.171875",
               "0.0249823, 0.0327791, 0.0490975, 0.0887993, 0.183402",
               "0.036224, 0.0504031, 0.0764309, 0.119376, 0.214019",
               "0.0444604, 0.070215, 0.116837, 0.190824, 0.302748",
               "0.0274589, 0.073021, 0.155989, 0.287692, 0.484266");
        }
        fall_transition (vudra_delay) {
          values ("0.010576, 0.0180704, 0.0386176, 0.090274, 0.215069",
               "0.0152958, 0.0203645, 0.0387134, 0.0901933, 0.214991",
               "0.0285199, 0.0369498, 0.0531175, 0.0942914, 0.215073",
               "0.0544564, 0.070179, 0.0982637, 0.144323, 0.236121",
               "0.109527, 0.137589, 0.18722, 0.265143, 0.38499");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (vudra_energy) {
          values ("0.00666425, 0.00693202, 0.00714563, 0.00727394, 0.00733142",
               "0.00649643, 0.00665264, 0.00691078, 0.00714389, 0.00728475",
               "0.00653625, 0.00656751, 0.00669349, 0.00692504, 0.00716347",
               "0.00673775, 0.0067045, 0.00669963, 0.006757, 0.00693297",
               "0.00777732, 0.00757916, 0.00733219, 0.00710521, 0.00698052");
        }
        fall_power (vudra_energy) {
          values ("-0.000782714, -0.000592508, -0.000445379, -0.000378671, -0.000352255",
               "-0.00123154, -0.00108103, -0.000811117, -0.000636149, -0.000548079",
               "-0.0015675, -0.00146744, -0.00119273, -0.000890385, -0.000688725",
               "-0.00148282, -0.0014889, -0.00141626, -0.00120437, -0.000927821",
               "-0.000505657, -0.000720444, -0.000959931, -0.00110186, -0.00105983");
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
