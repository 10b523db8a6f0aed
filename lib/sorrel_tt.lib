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
      value : 0.022267494;
      when : "!A";
    }
    leakage_power () {
      value : 0.0097545888;
      when : "A";
    }
    cell_leakage_power : 0.0160110414;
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
      capacitance : 0.0071838;
      rise_capacitance : 0.0071843;
      fall_capacitance : 0.0071833;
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
          values ("0.0627002, 0.0647897, 0.0714773, 0.0914672, 0.152685, 0.359401, 1.08212", \
                  "0.0655048, 0.067593, 0.0742805, 0.0942759, 0.155523, 0.362251, 1.08542", \
                  "0.0730096, 0.0750969, 0.0817693, 0.101704, 0.162974, 0.369786, 1.09295", \
                  "0.0926086, 0.0946643, 0.101242, 0.12099, 0.182266, 0.389327, 1.11248", \
                  "0.127345, 0.129537, 0.136453, 0.156722, 0.218387, 0.425631, 1.14921", \
                  "0.16982, 0.172538, 0.180761, 0.202884, 0.26527, 0.472954, 1.19641", \
                  "0.187536, 0.190725, 0.20032, 0.224954, 0.288689, 0.495984, 1.21938", \
                  "0.194909, 0.198638, 0.209944, 0.23866, 0.305718, 0.51271, 1.23601");
        }
        rise_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0219191, 0.0238655, 0.0306631, 0.0543126, 0.139004, 0.440278, 1.49933", \
                  "0.0219187, 0.023878, 0.0306612, 0.05431, 0.138998, 0.440291, 1.49918", \
                  "0.0219055, 0.0238634, 0.0306532, 0.0543105, 0.138995, 0.44029, 1.49914", \
                  "0.0220067, 0.0239675, 0.030764, 0.0543945, 0.13901, 0.440251, 1.49927", \
                  "0.0254838, 0.0272976, 0.033686, 0.0564375, 0.139738, 0.440293, 1.49932", \
                  "0.0348423, 0.0364652, 0.0420754, 0.0622955, 0.141964, 0.441085, 1.49931", \
                  "0.0424865, 0.0442656, 0.0500188, 0.0688989, 0.144559, 0.441779, 1.49949", \
                  "0.0521557, 0.0542159, 0.0607453, 0.0796453, 0.149823, 0.442327, 1.49937");
        }
        cell_fall (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0930516, 0.0948107, 0.100222, 0.114567, 0.149736, 0.247645, 0.574805", \
                  "0.0960708, 0.0978285, 0.103242, 0.117611, 0.1528, 0.250717, 0.577879", \
                  "0.104697, 0.106448, 0.111844, 0.126188, 0.161391, 0.259324, 0.586484", \
                  "0.12847, 0.130217, 0.135588, 0.149874, 0.185071, 0.283041, 0.610223", \
                  "0.191062, 0.192835, 0.198245, 0.212582, 0.247928, 0.346074, 0.673307", \
                  "0.311867, 0.314185, 0.321226, 0.339225, 0.379082, 0.480121, 0.807383", \
                  "0.401833, 0.404486, 0.41263, 0.4336, 0.478339, 0.582366, 0.910481", \
                  "0.520947, 0.523999, 0.533387, 0.557832, 0.609607, 0.719213, 1.04772");
        }
        fall_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0221962, 0.023225, 0.0265817, 0.0373016, 0.072768, 0.198663, 0.656554", \
                  "0.0221979, 0.0232276, 0.0265834, 0.0372998, 0.0727675, 0.198664, 0.656378", \
                  "0.022195, 0.0232256, 0.0265818, 0.037304, 0.0727734, 0.198648, 0.656426", \
                  "0.0221734, 0.0232006, 0.0265758, 0.0373216, 0.0727666, 0.198645, 0.656474", \
                  "0.0236654, 0.0246267, 0.0278019, 0.0381169, 0.0731006, 0.198731, 0.656491", \
                  "0.0353747, 0.0364982, 0.0400034, 0.0498916, 0.0815639, 0.202318, 0.656607", \
                  "0.0440988, 0.0453736, 0.049379, 0.0601821, 0.0905323, 0.206539, 0.657844", \
                  "0.0550588, 0.0565293, 0.0611176, 0.073455, 0.104169, 0.213675, 0.659638");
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
      value : 0.01647252;
      when : "!CLK & !D & !Q";
    }
    leakage_power () {
      value : 0.0123972084;
      when : "!CLK & !D & Q";
    }
    leakage_power () {
      value : 0.0181231902;
      when : "!CLK & D & !Q";
    }
    leakage_power () {
      value : 0.0138931956;
      when : "!CLK & D & Q";
    }
    leakage_power () {
      value : 0.0123159024;
      when : "CLK & !D & !Q";
    }
    leakage_power () {
      value : 0.0100827252;
      when : "CLK & !D & Q";
    }
    leakage_power () {
      value : 0.0204377256;
      when : "CLK & D & !Q";
    }
    leakage_power () {
      value : 0.0180498258;
      when : "CLK & D & Q";
    }
    cell_leakage_power : 0.0152215366;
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
      fall_capacitance : 0.0019323;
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
      max_capacitance : 0.1284752;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031787, 0.0080148, 0.0202086, 0.0509539, 0.1284752");
          values ("0.276477, 0.28372, 0.300487, 0.340366, 0.438854, 0.685537, 1.30759", \
                  "0.279371, 0.286614, 0.303379, 0.343258, 0.441749, 0.688406, 1.31048", \
                  "0.286882, 0.294125, 0.31089, 0.350769, 0.449261, 0.695918, 1.31793", \
                  "0.306317, 0.313561, 0.330327, 0.370209, 0.468696, 0.715378, 1.33724", \
                  "0.349774, 0.357018, 0.373783, 0.413665, 0.512144, 0.758838, 1.38069", \
                  "0.413825, 0.421072, 0.437836, 0.477717, 0.57619, 0.822899, 1.44503", \
                  "0.486082, 0.493329, 0.510092, 0.549964, 0.648453, 0.895139, 1.51705");
        }
        rise_transition (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031787, 0.0080148, 0.0202086, 0.0509539, 0.1284752");
          values ("0.0297841, 0.0379183, 0.0588432, 0.113312, 0.25315, 0.606752, 1.49973", \
                  "0.0297941, 0.0379182, 0.0588361, 0.11333, 0.253157, 0.606823, 1.49974", \
                  "0.0297897, 0.0379169, 0.0588429, 0.113338, 0.253152, 0.606829, 1.49974", \
                  "0.0297881, 0.0379165, 0.0588405, 0.113321, 0.253175, 0.606766, 1.49962", \
                  "0.0297913, 0.037914, 0.0588391, 0.113304, 0.25318, 0.60677, 1.49961", \
                  "0.0297965, 0.037919, 0.0588408, 0.113304, 0.253172, 0.606811, 1.49971", \
                  "0.0298057, 0.0379294, 0.0588506, 0.113314, 0.253102, 0.606703, 1.49949");
        }
        cell_fall (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031787, 0.0080148, 0.0202086, 0.0509539, 0.1284752");
          values ("0.27264, 0.2778, 0.288476, 0.31003, 0.356204, 0.465871, 0.740758", \
                  "0.275533, 0.280693, 0.291371, 0.312924, 0.359099, 0.468769, 0.743652", \
                  "0.283098, 0.28826, 0.298936, 0.320489, 0.366665, 0.476337, 0.751212", \
                  "0.303019, 0.308179, 0.31886, 0.340411, 0.386588, 0.496257, 0.771175", \
                  "0.346588, 0.351751, 0.362429, 0.383985, 0.430159, 0.539829, 0.81471", \
                  "0.409201, 0.414365, 0.425044, 0.4466, 0.492772, 0.602445, 0.877337", \
                  "0.477642, 0.482809, 0.493493, 0.515048, 0.561228, 0.670901, 0.945785");
        }
        fall_transition (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031787, 0.0080148, 0.0202086, 0.0509539, 0.1284752");
          values ("0.0215208, 0.0252039, 0.0339063, 0.0551351, 0.109307, 0.251735, 0.617801", \
                  "0.0215207, 0.0252039, 0.0339039, 0.0551354, 0.109314, 0.251765, 0.617801", \
                  "0.0215214, 0.0252063, 0.033905, 0.0551366, 0.109308, 0.251768, 0.617801", \
                  "0.0215241, 0.0252065, 0.0339073, 0.0551264, 0.109303, 0.251766, 0.617815", \
                  "0.0215268, 0.0252102, 0.0339093, 0.0551362, 0.10931, 0.25177, 0.617802", \
                  "0.021531, 0.0252169, 0.0339161, 0.0551415, 0.109305, 0.251746, 0.617828", \
                  "0.0215426, 0.0252256, 0.033925, 0.0551413, 0.109327, 0.251773, 0.617638");
        }
      }
    }
  }
}
