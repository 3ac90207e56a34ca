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
    cell_leakage_power : 3.53345;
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
      value : 2.87259;
    }
    leakage_power () {
      when : "A & !B & RESET_B & Y";
      value : 3.78366;
    }
    leakage_power () {
      when : "!A & B & RESET_B & Y";
      value : 6.20003;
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
      capacitance : 0.00264015;
      rise_capacitance : 0.00262244;
      fall_capacitance : 0.00265786;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00285406;
      rise_capacitance : 0.00287929;
      fall_capacitance : 0.00282882;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00386979;
      rise_capacitance : 0.00388368;
      fall_capacitance : 0.00385589;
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
          values ("0.355717, 0.381527, 0.446919, 0.600242, 0.951765",
               "0.365293, 0.391097, 0.456513, 0.609906, 0.96141",
               "0.392706, 0.418315, 0.483422, 0.636835, 0.988899",
               "0.474789, 0.500052, 0.564541, 0.71767, 1.07097",
               "0.653375, 0.678764, 0.743409, 0.897042, 1.25018");
        }
        rise_transition (vudra_delay) {
          values ("0.207064, 0.235803, 0.311788, 0.500811, 0.95431",
               "0.207023, 0.235751, 0.31173, 0.500714, 0.954152",
               "0.207059, 0.235795, 0.311766, 0.500723, 0.954146",
               "0.207481, 0.236165, 0.312013, 0.500803, 0.95415",
               "0.213918, 0.242035, 0.3175, 0.504277, 0.95531");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B & RESET_B";
        rise_power (vudra_energy) {
          values ("0.0314273, 0.0317919, 0.0326235, 0.0341813, 0.0369149",
               "0.0313186, 0.0316844, 0.0325218, 0.0340929, 0.0368454",
               "0.0313569, 0.0316956, 0.0324911, 0.0340654, 0.0369104",
               "0.0320228, 0.0323143, 0.0330276, 0.0345696, 0.0375927",
               "0.0349928, 0.0352674, 0.0359326, 0.0373879, 0.0404127");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & RESET_B";
        sdf_cond : "~B & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.505599, 0.521157, 0.557139, 0.629833, 0.77179",
               "0.517341, 0.532964, 0.569106, 0.642028, 0.784164",
               "0.544597, 0.560125, 0.596167, 0.669113, 0.811359",
               "0.622931, 0.638301, 0.674037, 0.746699, 0.88894",
               "0.850218, 0.865576, 0.901203, 0.973855, 1.11656");
        }
        fall_transition (vudra_delay) {
          values ("0.112762, 0.121788, 0.146418, 0.209158, 0.362555",
               "0.112742, 0.121764, 0.146383, 0.20911, 0.362502",
               "0.112744, 0.121768, 0.146377, 0.209082, 0.362474",
               "0.112816, 0.121866, 0.14651, 0.209189, 0.3625",
               "0.116356, 0.125135, 0.149229, 0.210903, 0.363181");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B & RESET_B";
        fall_power (vudra_energy) {
          values ("0.037945, 0.0383202, 0.0391097, 0.0402398, 0.0412416",
               "0.0377807, 0.0381649, 0.0389732, 0.0401319, 0.041149",
               "0.0374922, 0.0378706, 0.0386807, 0.0398583, 0.0408951",
               "0.0369988, 0.0373505, 0.0381153, 0.0392796, 0.0403702",
               "0.0361529, 0.0364514, 0.0371254, 0.0382623, 0.0395315");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & RESET_B";
        sdf_cond : "A & RESET_B";
        cell_rise (vudra_delay) {
          values ("0.370053, 0.395999, 0.461831, 0.616146, 0.968853",
               "0.379796, 0.405742, 0.471613, 0.626026, 0.978716",
               "0.403758, 0.429569, 0.495209, 0.649629, 1.00276",
               "0.473312, 0.498757, 0.56367, 0.717531, 1.07156",
               "0.630204, 0.655874, 0.721089, 0.875539, 1.22962");
        }
        rise_transition (vudra_delay) {
          values ("0.207078, 0.235813, 0.311795, 0.500829, 0.95435",
               "0.207019, 0.235746, 0.311713, 0.500707, 0.954166",
               "0.207035, 0.235763, 0.311731, 0.500703, 0.954145",
               "0.207381, 0.236066, 0.311933, 0.500769, 0.954148",
               "0.214149, 0.242433, 0.31789, 0.504642, 0.955447");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A & RESET_B";
        rise_power (vudra_energy) {
          values ("0.0324361, 0.0328187, 0.0337078, 0.0353936, 0.0382745",
               "0.0324324, 0.0328161, 0.0337134, 0.0354181, 0.0383222",
               "0.0324088, 0.0327742, 0.0336399, 0.035345, 0.0383266",
               "0.0327567, 0.0330727, 0.033842, 0.0354776, 0.0385898",
               "0.0348633, 0.0351497, 0.0358448, 0.0373631, 0.0404747");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & RESET_B";
        sdf_cond : "~A & RESET_B";
        cell_fall (vudra_delay) {
          values ("0.475443, 0.4909, 0.526756, 0.599471, 0.741729",
               "0.485006, 0.500487, 0.536401, 0.60918, 0.751454",
               "0.515395, 0.530827, 0.566683, 0.639453, 0.781763",
               "0.60928, 0.624597, 0.660222, 0.732762, 0.875063",
               "0.882976, 0.898069, 0.933283, 1.00552, 1.14814");
        }
        fall_transition (vudra_delay) {
          values ("0.11284, 0.12187, 0.146495, 0.209195, 0.362576",
               "0.112748, 0.121773, 0.146389, 0.209063, 0.362399",
               "0.112752, 0.121781, 0.146395, 0.209061, 0.36239",
               "0.112836, 0.121894, 0.146555, 0.209217, 0.362459",
               "0.115411, 0.124269, 0.148561, 0.210602, 0.36302");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A & RESET_B";
        fall_power (vudra_energy) {
          values ("0.0352486, 0.0356185, 0.0364099, 0.0375919, 0.0387203",
               "0.0350146, 0.0353886, 0.0361883, 0.0373797, 0.0385132",
               "0.0347978, 0.0351675, 0.035964, 0.0371612, 0.0383029",
               "0.0345012, 0.0348444, 0.0355904, 0.0367577, 0.0379353",
               "0.033889, 0.0341674, 0.0348024, 0.0359097, 0.0372451");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & B";
        sdf_cond : "A & B";
        cell_rise (vudra_delay) {
          values ("0.403639, 0.429748, 0.496205, 0.651992, 1.00603",
               "0.413337, 0.439452, 0.505955, 0.661972, 1.01629",
               "0.436963, 0.463019, 0.52938, 0.685393, 1.04026",
               "0.491842, 0.517601, 0.583277, 0.738447, 1.09373",
               "0.616371, 0.642376, 0.708208, 0.863151, 1.2182");
        }
        rise_transition (vudra_delay) {
          values ("0.207002, 0.235724, 0.311671, 0.500667, 0.954138",
               "0.207007, 0.235727, 0.311681, 0.500672, 0.95414",
               "0.207011, 0.235734, 0.311691, 0.500674, 0.954141",
               "0.207135, 0.235848, 0.311781, 0.50071, 0.954143",
               "0.214091, 0.242332, 0.31711, 0.503526, 0.954822");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A & B";
        rise_power (vudra_energy) {
          values ("0.0272251, 0.0276313, 0.0286081, 0.0304947, 0.0335581",
               "0.0269567, 0.0273627, 0.0283423, 0.0302562, 0.0333684",
               "0.0264251, 0.0268226, 0.0277818, 0.0296951, 0.0329056",
               "0.0259151, 0.0262732, 0.0271433, 0.0289479, 0.0322173",
               "0.0266676, 0.0269824, 0.0277495, 0.0294104, 0.0326731");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A | B";
        sdf_cond : "A | B";
        cell_fall (vudra_delay) {
          values ("1.54589, 1.56807, 1.61772, 1.71345, 1.89082",
               "1.55677, 1.57901, 1.62884, 1.72479, 1.90232",
               "1.59353, 1.61578, 1.66566, 1.76172, 1.93939",
               "1.71418, 1.73635, 1.78606, 1.88195, 2.05952",
               "2.07663, 2.09876, 2.14841, 2.24419, 2.4216");
        }
        fall_transition (vudra_delay) {
          values ("0.269687, 0.275296, 0.29225, 0.349796, 0.493067",
               "0.269736, 0.275361, 0.292361, 0.349869, 0.493117",
               "0.269736, 0.275361, 0.29236, 0.349893, 0.493121",
               "0.269735, 0.275363, 0.292361, 0.349967, 0.49315",
               "0.269736, 0.275361, 0.292364, 0.350185, 0.493302");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A | B";
        fall_power (vudra_energy) {
          values ("0.0486572, 0.0487183, 0.0489565, 0.0496312, 0.0508945",
               "0.0485485, 0.0486118, 0.0488554, 0.0495368, 0.050805",
               "0.0484102, 0.0484737, 0.048719, 0.0494051, 0.050682",
               "0.0482673, 0.0483298, 0.0485726, 0.0492572, 0.0505385",
               "0.0482029, 0.0482649, 0.0485069, 0.0491844, 0.0504473");
        }
      }
    }
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, H H H : - : H, L L H : - : L, H L H : - : N, L H H : - : N";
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
      capacitance : 0.00258453;
      rise_capacitance : 0.00258462;
      fall_capacitance : 0.00258445;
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
          values ("0.0226842, 0.0335988, 0.0610612, 0.128157, 0.288328",
               "0.0358504, 0.046379, 0.0739647, 0.141517, 0.302041",
               "0.0636229, 0.0803826, 0.110719, 0.178079, 0.338889",
               "0.11396, 0.145088, 0.199996, 0.285684, 0.446061",
               "0.209246, 0.26374, 0.363438, 0.519003, 0.746695");
        }
        rise_transition (vudra_delay) {
          values ("0.0173669, 0.0316178, 0.0696093, 0.164572, 0.392467",
               "0.0191226, 0.0317363, 0.069621, 0.164574, 0.39247",
               "0.0347331, 0.045809, 0.0743948, 0.164573, 0.39247",
               "0.0672165, 0.0861537, 0.120274, 0.187814, 0.393421",
               "0.127728, 0.163644, 0.22575, 0.320352, 0.480314");
        }
        cell_fall (vudra_delay) {
          values ("0.0157972, 0.0221629, 0.0382557, 0.0777671, 0.172246",
               "0.0250367, 0.0328944, 0.0492432, 0.0889958, 0.183609",
               "0.0363426, 0.0506167, 0.0765247, 0.119398, 0.21408",
               "0.0445159, 0.0703133, 0.116919, 0.190877, 0.302755",
               "0.0275119, 0.0730464, 0.156032, 0.287726, 0.484287");
        }
        fall_transition (vudra_delay) {
          values ("0.00938395, 0.017171, 0.0379806, 0.0900275, 0.214947",
               "0.0138117, 0.0195161, 0.038167, 0.0900383, 0.21495",
               "0.0269935, 0.035904, 0.0527326, 0.0939375, 0.21495",
               "0.0541101, 0.069842, 0.0979335, 0.144068, 0.235999",
               "0.109308, 0.13743, 0.187099, 0.265039, 0.384906");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (vudra_energy) {
          values ("0.00691046, 0.00713446, 0.00732451, 0.00742585, 0.00747078",
               "0.00658624, 0.00674635, 0.00699747, 0.00723366, 0.00737682",
               "0.00652119, 0.00658298, 0.0067244, 0.0069572, 0.00719649",
               "0.00674037, 0.00670637, 0.00669767, 0.0067672, 0.00694368",
               "0.00777751, 0.00757974, 0.00733271, 0.0071054, 0.00698303");
        }
        fall_power (vudra_energy) {
          values ("-0.000905328, -0.000732213, -0.000606767, -0.000548775, -0.000524279",
               "-0.00136477, -0.00113214, -0.000853001, -0.000667477, -0.000577351",
               "-0.00160455, -0.00147039, -0.00120835, -0.000908034, -0.000702789",
               "-0.0014965, -0.00149772, -0.00142219, -0.00120958, -0.000932705",
               "-0.000508015, -0.000722169, -0.000962035, -0.00110368, -0.00106165");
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
