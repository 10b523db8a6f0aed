/*
 * sorrel_tt.lib: written by `sorrel characterise --corner tt` from the netlists in build/reduced.
 * Every table comes from ngspice runs of those netlists with the kit's tt device models.
 * Cells left out for the kit median at tt: sky130_fd_sc_hd__mux4_2, sky130_fd_sc_hd__ebufn_2, sky130_fd_sc_hd__inv_1 (trial run build/trial/sorrel/tt/trial-sorrel.toml).
 */
library (sorrel_tt) {
  technology (cmos);
  delay_model : table_lookup;
  revision : 1.0;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, pf);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  voltage_map (VGND, 0.0);
  voltage_map (VNB, 0.0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  lu_table_template (constraint_3_3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (delay_7_7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (delay_8_7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (delay_9_7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (delay_11_10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }

  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    leakage_power () {
      value : 0.0222675426;
      when : "!A";
    }
    leakage_power () {
      value : 0.0097546392;
      when : "A";
    }
    cell_leakage_power : 0.0160110909;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.007184;
      rise_capacitance : 0.0071843;
      fall_capacitance : 0.0071837;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.9327781;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0627004, 0.0647897, 0.0714775, 0.0914681, 0.152685, 0.3594, 1.08258", \
                  "0.0655048, 0.0675943, 0.0742808, 0.0942742, 0.155523, 0.362261, 1.08541", \
                  "0.0730099, 0.0750974, 0.0817688, 0.101704, 0.162973, 0.369772, 1.09294", \
                  "0.0926082, 0.0946643, 0.101243, 0.12099, 0.18226, 0.389337, 1.11246", \
                  "0.127345, 0.129536, 0.136452, 0.156722, 0.218387, 0.425612, 1.14902", \
                  "0.169824, 0.172541, 0.180761, 0.202885, 0.26527, 0.472954, 1.19641", \
                  "0.187546, 0.190725, 0.20032, 0.224954, 0.288689, 0.495984, 1.21945", \
                  "0.194909, 0.198638, 0.209944, 0.23866, 0.305718, 0.51271, 1.23601");
        }
        rise_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0219118, 0.0238657, 0.0306647, 0.0543116, 0.139003, 0.440276, 1.49919", \
                  "0.0219132, 0.0238703, 0.0306642, 0.0543143, 0.138998, 0.440286, 1.49919", \
                  "0.0219062, 0.0238661, 0.0306517, 0.0543125, 0.138994, 0.440286, 1.49916", \
                  "0.0219991, 0.0239708, 0.0307686, 0.0543941, 0.138984, 0.440154, 1.49928", \
                  "0.0254739, 0.0272962, 0.0336855, 0.0564355, 0.13974, 0.440276, 1.49926", \
                  "0.034847, 0.0364701, 0.0420761, 0.0622989, 0.141964, 0.441085, 1.49931", \
                  "0.0424676, 0.0442656, 0.0500188, 0.0688989, 0.144559, 0.44178, 1.49947", \
                  "0.0521549, 0.0542159, 0.0607453, 0.0796453, 0.149823, 0.442327, 1.49937");
        }
        cell_fall (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0930507, 0.0948112, 0.100218, 0.114566, 0.149735, 0.247645, 0.574813", \
                  "0.0960709, 0.0978293, 0.103241, 0.117611, 0.152801, 0.250717, 0.577881", \
                  "0.104694, 0.10645, 0.111841, 0.126187, 0.161392, 0.259321, 0.586448", \
                  "0.12847, 0.13022, 0.135586, 0.149873, 0.185072, 0.28304, 0.610193", \
                  "0.191062, 0.192835, 0.198244, 0.212578, 0.247927, 0.346074, 0.673331", \
                  "0.311869, 0.314174, 0.321214, 0.339223, 0.379082, 0.480121, 0.807348", \
                  "0.401835, 0.404492, 0.412628, 0.433603, 0.47834, 0.582367, 0.910474", \
                  "0.520954, 0.523999, 0.533387, 0.557832, 0.609606, 0.719213, 1.04772");
        }
        fall_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0221958, 0.0232259, 0.0265845, 0.0373017, 0.0727702, 0.198661, 0.656486", \
                  "0.0221975, 0.0232275, 0.0265854, 0.0373005, 0.0727642, 0.198664, 0.656556", \
                  "0.0221996, 0.023225, 0.0265856, 0.0373033, 0.0727546, 0.198661, 0.656568", \
                  "0.0221745, 0.0232032, 0.0265743, 0.0373203, 0.0727666, 0.198631, 0.656573", \
                  "0.0236657, 0.024625, 0.0278065, 0.038114, 0.0731103, 0.198741, 0.656384", \
                  "0.0353769, 0.0364877, 0.0399998, 0.0498952, 0.0815638, 0.202271, 0.656659", \
                  "0.0441051, 0.0453818, 0.0493708, 0.060185, 0.0905326, 0.206548, 0.657974", \
                  "0.0550732, 0.0565293, 0.0611178, 0.073455, 0.104167, 0.213675, 0.659638");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    leakage_power () {
      value : 0.016472511;
      when : "!CLK & !D & !Q";
    }
    leakage_power () {
      value : 0.0123971886;
      when : "!CLK & !D & Q";
    }
    leakage_power () {
      value : 0.0181232064;
      when : "!CLK & D & !Q";
    }
    leakage_power () {
      value : 0.0138931848;
      when : "!CLK & D & Q";
    }
    leakage_power () {
      value : 0.0123159456;
      when : "CLK & !D & !Q";
    }
    leakage_power () {
      value : 0.010082745;
      when : "CLK & !D & Q";
    }
    leakage_power () {
      value : 0.0204377436;
      when : "CLK & D & !Q";
    }
    leakage_power () {
      value : 0.0180498078;
      when : "CLK & D & Q";
    }
    cell_leakage_power : 0.0152215416;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.0019324;
      rise_capacitance : 0.0019325;
      fall_capacitance : 0.0019324;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.005, 0.0866025, 1.5");
          values ("0.1611654, 0.1619157, 2.5");
        }
        fall_constraint (width_3) {
          index_1 ("0.005, 0.0866025, 1.5");
          values ("0.2197591, 0.2332048, 2.5");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0018805;
      rise_capacitance : 0.0018805;
      fall_capacitance : 0.0018805;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3_3) {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("0.078125, 0.1054688, 0.265625", \
                  "0.0458984, 0.0732422, 0.2314453", \
                  "-0.0097656, 0.015625, 0.1386719");
        }
        fall_constraint (constraint_3_3) {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("0.1181641, 0.1542969, 0.6601562", \
                  "0.0898438, 0.125, 0.6289062", \
                  "-0.0488281, -0.0126953, 0.4794922");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3_3) {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("-0.0351562, -0.0634766, -0.1816406", \
                  "-0.0126953, -0.0410156, -0.1572266", \
                  "0.0244141, -0.0009766, -0.109375");
        }
        fall_constraint (constraint_3_3) {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("-0.0371094, -0.0732422, -0.4833984", \
                  "-0.0117188, -0.046875, -0.4707031", \
                  "0.1171875, 0.0810547, -0.3720703");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1284986;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031789, 0.0080156, 0.0202111, 0.0509617, 0.1284986");
          values ("0.276477, 0.28372, 0.300488, 0.34037, 0.438875, 0.68556, 1.30789", \
                  "0.27937, 0.286615, 0.303382, 0.343266, 0.441768, 0.688455, 1.31065", \
                  "0.286882, 0.294126, 0.310891, 0.350773, 0.449278, 0.695989, 1.31819", \
                  "0.306317, 0.313561, 0.330329, 0.370215, 0.468711, 0.715433, 1.33748", \
                  "0.349774, 0.357018, 0.373785, 0.413667, 0.512164, 0.7589, 1.38105", \
                  "0.413825, 0.421071, 0.437837, 0.477714, 0.576214, 0.822945, 1.44519", \
                  "0.486081, 0.493326, 0.510093, 0.549973, 0.648473, 0.895219, 1.51718");
        }
        rise_transition (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031789, 0.0080156, 0.0202111, 0.0509617, 0.1284986");
          values ("0.0297902, 0.0379149, 0.0588454, 0.113338, 0.253184, 0.606786, 1.50007", \
                  "0.0297852, 0.0379201, 0.0588378, 0.113318, 0.253165, 0.606777, 1.50002", \
                  "0.0297874, 0.0379186, 0.0588442, 0.113334, 0.253166, 0.606954, 1.5", \
                  "0.0297843, 0.0379121, 0.0588423, 0.113334, 0.253207, 0.606944, 1.49993", \
                  "0.0297912, 0.0379181, 0.0588443, 0.113342, 0.253208, 0.606845, 1.50006", \
                  "0.0297977, 0.0379215, 0.0588353, 0.113326, 0.253182, 0.606941, 1.49999", \
                  "0.0298119, 0.0379269, 0.0588524, 0.113346, 0.253131, 0.606878, 1.49977");
        }
        cell_fall (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031789, 0.0080156, 0.0202111, 0.0509617, 0.1284986");
          values ("0.272639, 0.2778, 0.288479, 0.310033, 0.356215, 0.465904, 0.740835", \
                  "0.275532, 0.280694, 0.291372, 0.312927, 0.359109, 0.468793, 0.743753", \
                  "0.283097, 0.288259, 0.298937, 0.320493, 0.366674, 0.476359, 0.751267", \
                  "0.303018, 0.308181, 0.318859, 0.340414, 0.386596, 0.496285, 0.771226", \
                  "0.346589, 0.351752, 0.362433, 0.383986, 0.430168, 0.539856, 0.814805", \
                  "0.409202, 0.414364, 0.425044, 0.4466, 0.492783, 0.602474, 0.877407", \
                  "0.47764, 0.482809, 0.493494, 0.515051, 0.561234, 0.670929, 0.945874");
        }
        fall_transition (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031789, 0.0080156, 0.0202111, 0.0509617, 0.1284986");
          values ("0.0215208, 0.0252048, 0.0339043, 0.0551383, 0.109313, 0.251806, 0.617912", \
                  "0.0215213, 0.025205, 0.0339042, 0.0551387, 0.109313, 0.251745, 0.617922", \
                  "0.021521, 0.0252065, 0.0339049, 0.0551332, 0.109312, 0.251748, 0.617923", \
                  "0.0215231, 0.0252085, 0.03391, 0.0551389, 0.109323, 0.251806, 0.617911", \
                  "0.0215262, 0.0252115, 0.0339086, 0.055141, 0.109318, 0.251805, 0.617909", \
                  "0.0215315, 0.0252169, 0.0339139, 0.0551463, 0.109315, 0.251808, 0.617917", \
                  "0.0215434, 0.0252279, 0.0339215, 0.0551541, 0.10933, 0.251809, 0.61772");
        }
      }
    }
  }
}
