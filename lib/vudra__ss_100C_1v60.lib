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
      capacitance : 0.00253629;
      rise_capacitance : 0.00253554;
      fall_capacitance : 0.00253704;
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
          values ("0.031528, 0.0462459, 0.083626, 0.175641, 0.395773",
               "0.045016, 0.0597551, 0.0976451, 0.190188, 0.410621",
               "0.0808113, 0.0989738, 0.136622, 0.229469, 0.450359",
               "0.147976, 0.183716, 0.245413, 0.344229, 0.565204",
               "0.266674, 0.336656, 0.457236, 0.636356, 0.892208");
        }
        rise_transition (vudra_delay) {
          values ("0.0247879, 0.0441333, 0.0957205, 0.224668, 0.534134",
               "0.0248263, 0.0441503, 0.0957284, 0.22467, 0.534136",
               "0.0386173, 0.0513262, 0.0963512, 0.224673, 0.534136",
               "0.0773999, 0.0969552, 0.133147, 0.233529, 0.534136",
               "0.158207, 0.195445, 0.25829, 0.357427, 0.57875");
        }
        cell_fall (vudra_delay) {
          values ("0.0234341, 0.0330674, 0.0576448, 0.118257, 0.263335",
               "0.0350696, 0.0449393, 0.0699659, 0.130907, 0.276145",
               "0.057702, 0.0740773, 0.103701, 0.164911, 0.310408",
               "0.0911953, 0.121692, 0.176277, 0.262084, 0.409437",
               "0.12876, 0.186356, 0.287967, 0.444615, 0.674447");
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
          values ("0.00568175, 0.00581078, 0.00590129, 0.00594459, 0.00596258",
               "0.0053964, 0.00554422, 0.00572408, 0.0058521, 0.00591712",
               "0.00526468, 0.00535091, 0.00550735, 0.00569539, 0.00583514",
               "0.00526498, 0.0052885, 0.00535551, 0.00548866, 0.00566602",
               "0.00554512, 0.00549546, 0.00544652, 0.0054396, 0.00551137");
        }
        fall_power (vudra_energy) {
          values ("-0.000484458, -0.000379421, -0.000309538, -0.000278568, -0.000265599",
               "-0.000821644, -0.000638923, -0.00045367, -0.000343833, -0.000294176",
               "-0.0010808, -0.000936026, -0.000704698, -0.000491523, -0.000367045",
               "-0.00115562, -0.00110122, -0.000963635, -0.000736601, -0.00052044",
               "-0.000888998, -0.000931005, -0.000952592, -0.000891721, -0.000723056");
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
