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
      capacitance : 0.00258535;
      rise_capacitance : 0.00258462;
      fall_capacitance : 0.00258608;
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
          values ("0.0226841, 0.0335987, 0.0610612, 0.128156, 0.288328",
               "0.0358503, 0.0463789, 0.0739646, 0.141517, 0.302041",
               "0.0636229, 0.0803826, 0.110719, 0.178079, 0.338889",
               "0.11396, 0.145088, 0.199996, 0.285684, 0.446061",
               "0.209246, 0.26374, 0.363438, 0.519003, 0.746694");
        }
        rise_transition (vudra_delay) {
          values ("0.0173669, 0.0316178, 0.0696093, 0.164572, 0.392467",
               "0.0191226, 0.0317363, 0.069621, 0.164574, 0.39247",
               "0.0347331, 0.045809, 0.0743948, 0.164573, 0.39247",
               "0.0672165, 0.0861537, 0.120274, 0.187814, 0.393421",
               "0.127728, 0.163644, 0.225749, 0.320351, 0.480313");
        }
        cell_fall (vudra_delay) {
          values ("0.0157971, 0.0221629, 0.0382557, 0.077767, 0.172246",
               "0.0250366, 0.0328944, 0.0492431, 0.0889957, 0.183609",
               "0.0363426, 0.0506167, 0.0765247, 0.119398, 0.21408",
               "0.0445159, 0.0703133, 0.116919, 0.190877, 0.302755",
               "0.0275119, 0.0730464, 0.156032, 0.287726, 0.484287");
        }
        fall_transition (vudra_delay) {
          values ("0.00938396, 0.017171, 0.0379806, 0.0900275, 0.214947",
               "0.0138117, 0.0195161, 0.038167, 0.0900383, 0.21495",
               "0.0269935, 0.035904, 0.0527326, 0.0939375, 0.21495",
               "0.0541102, 0.069842, 0.0979336, 0.144068, 0.235999",
               "0.109307, 0.137429, 0.187099, 0.265039, 0.384906");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (vudra_energy) {
          values ("0.0069181, 0.00714186, 0.00733179, 0.00743312, 0.00747806",
               "0.00658624, 0.00674635, 0.00699747, 0.00723366, 0.00737681",
               "0.00652354, 0.00658521, 0.00672669, 0.00695929, 0.00719857",
               "0.00674036, 0.00670636, 0.00669766, 0.00676719, 0.00694367",
               "0.00777749, 0.00757974, 0.00733271, 0.0071054, 0.00698303");
        }
        fall_power (vudra_energy) {
          values ("-0.000905321, -0.000732211, -0.000606764, -0.000548775, -0.000524279",
               "-0.00136476, -0.00113215, -0.000852997, -0.000667486, -0.000577358",
               "-0.00160455, -0.00147039, -0.00120835, -0.000908034, -0.000702789",
               "-0.00149649, -0.00149771, -0.00142218, -0.00120957, -0.000932696",
               "-0.000507996, -0.000722147, -0.000962011, -0.00110366, -0.00106163");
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
