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
      value : 0.022267431;
      when : "!A";
    }
    leakage_power () {
      value : 0.0097548102;
      when : "A";
    }
    cell_leakage_power : 0.0160111206;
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
      fall_capacitance : 0.0071832;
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
          values ("0.0627002, 0.0647892, 0.0714773, 0.0914672, 0.152685, 0.359401, 1.08212", \
                  "0.0655056, 0.067593, 0.0742805, 0.0942759, 0.155523, 0.362251, 1.08542", \
                  "0.0730096, 0.0750969, 0.0817693, 0.101704, 0.162974, 0.369786, 1.09295", \
                  "0.0926084, 0.0946643, 0.101242, 0.12099, 0.182266, 0.389327, 1.11248", \
                  "0.127345, 0.129537, 0.136453, 0.156722, 0.218387, 0.425631, 1.14921", \
                  "0.16982, 0.172538, 0.180761, 0.202884, 0.26527, 0.472954, 1.19641", \
                  "0.187536, 0.190725, 0.20032, 0.224954, 0.288689, 0.495984, 1.21938", \
                  "0.194912, 0.198638, 0.209944, 0.23866, 0.305718, 0.51271, 1.23601");
        }
        rise_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0219191, 0.0238737, 0.0306631, 0.0543126, 0.139004, 0.440278, 1.49933", \
                  "0.0219058, 0.023878, 0.0306612, 0.05431, 0.138998, 0.440291, 1.49918", \
                  "0.0219055, 0.0238634, 0.0306532, 0.0543104, 0.138995, 0.44029, 1.49914", \
                  "0.0220009, 0.0239675, 0.030764, 0.0543945, 0.13901, 0.440251, 1.49927", \
                  "0.0254781, 0.0272977, 0.0336859, 0.0564375, 0.139738, 0.440293, 1.49932", \
                  "0.0348446, 0.0364652, 0.0420754, 0.0622955, 0.141964, 0.441085, 1.49931", \
                  "0.0424866, 0.0442656, 0.0500188, 0.0688989, 0.144559, 0.441779, 1.49949", \
                  "0.0521456, 0.0542159, 0.0607453, 0.0796453, 0.149823, 0.442327, 1.49937");
        }
        cell_fall (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0930498, 0.0948093, 0.100217, 0.114565, 0.149735, 0.247645, 0.574805", \
                  "0.0960667, 0.0978282, 0.103241, 0.11761, 0.152801, 0.250717, 0.577879", \
                  "0.104697, 0.106448, 0.111843, 0.126188, 0.161392, 0.259324, 0.586483", \
                  "0.12847, 0.13022, 0.135586, 0.149876, 0.185071, 0.283041, 0.610224", \
                  "0.191061, 0.192834, 0.198244, 0.21258, 0.247927, 0.346075, 0.673307", \
                  "0.311868, 0.314185, 0.321226, 0.339222, 0.379082, 0.480121, 0.807383", \
                  "0.401835, 0.404486, 0.41263, 0.433605, 0.478344, 0.582365, 0.91048", \
                  "0.520955, 0.523999, 0.533387, 0.557832, 0.609606, 0.719213, 1.04772");
        }
        fall_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0222005, 0.0232264, 0.026583, 0.0373034, 0.072771, 0.198663, 0.656554", \
                  "0.0222018, 0.0232282, 0.0265823, 0.0373021, 0.0727664, 0.198663, 0.656378", \
                  "0.0221968, 0.023223, 0.0265859, 0.0373029, 0.0727616, 0.198644, 0.656439", \
                  "0.0221712, 0.0232027, 0.0265729, 0.0373194, 0.0727588, 0.198645, 0.656426", \
                  "0.0236635, 0.0246234, 0.0278068, 0.0381172, 0.0731121, 0.198742, 0.656491", \
                  "0.0353767, 0.0364982, 0.0400034, 0.0499041, 0.0815636, 0.202318, 0.656597", \
                  "0.0441042, 0.0453736, 0.049379, 0.060184, 0.0905361, 0.206541, 0.657859", \
                  "0.0550731, 0.0565293, 0.0611193, 0.073455, 0.104168, 0.213675, 0.659638");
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
      value : 0.016472556;
      when : "!CLK & !D & !Q";
    }
    leakage_power () {
      value : 0.0123972552;
      when : "!CLK & !D & Q";
    }
    leakage_power () {
      value : 0.018123228;
      when : "!CLK & D & !Q";
    }
    leakage_power () {
      value : 0.0138932244;
      when : "!CLK & D & Q";
    }
    leakage_power () {
      value : 0.0123159798;
      when : "CLK & !D & !Q";
    }
    leakage_power () {
      value : 0.0100827864;
      when : "CLK & !D & Q";
    }
    leakage_power () {
      value : 0.0204376968;
      when : "CLK & D & !Q";
    }
    leakage_power () {
      value : 0.0180498564;
      when : "CLK & D & Q";
    }
    cell_leakage_power : 0.0152215729;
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
      max_capacitance : 0.1284782;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031788, 0.0080149, 0.0202089, 0.0509549, 0.1284782");
          values ("0.276476, 0.28372, 0.300486, 0.340363, 0.438857, 0.685521, 1.30762", \
                  "0.27937, 0.286614, 0.303379, 0.343258, 0.441752, 0.688434, 1.31063", \
                  "0.286882, 0.294125, 0.310892, 0.350773, 0.449263, 0.695926, 1.31803", \
                  "0.306318, 0.313561, 0.330327, 0.370207, 0.468693, 0.715379, 1.33731", \
                  "0.349774, 0.357018, 0.373783, 0.413664, 0.512147, 0.758827, 1.38088", \
                  "0.413826, 0.421069, 0.437837, 0.477718, 0.576199, 0.822889, 1.44506", \
                  "0.48608, 0.49333, 0.510092, 0.549964, 0.648456, 0.89514, 1.51707");
        }
        rise_transition (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031788, 0.0080149, 0.0202089, 0.0509549, 0.1284782");
          values ("0.0297875, 0.0379128, 0.058833, 0.113333, 0.253159, 0.606851, 1.49976", \
                  "0.0297872, 0.0379137, 0.0588426, 0.113331, 0.253159, 0.606852, 1.49984", \
                  "0.029788, 0.0379182, 0.0588409, 0.113308, 0.253154, 0.60684, 1.49976", \
                  "0.0297895, 0.0379156, 0.0588416, 0.113338, 0.253183, 0.606868, 1.49969", \
                  "0.0297877, 0.0379178, 0.0588407, 0.113328, 0.253184, 0.606869, 1.49974", \
                  "0.0297955, 0.0379195, 0.058833, 0.113312, 0.253116, 0.60687, 1.49974", \
                  "0.0298042, 0.037928, 0.0588484, 0.11333, 0.25317, 0.60675, 1.49955");
        }
        cell_fall (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031788, 0.0080149, 0.0202089, 0.0509549, 0.1284782");
          values ("0.272639, 0.277801, 0.288476, 0.310029, 0.356207, 0.465876, 0.740801", \
                  "0.275533, 0.280694, 0.291372, 0.312923, 0.359101, 0.468774, 0.743685", \
                  "0.2831, 0.288258, 0.298937, 0.32049, 0.366667, 0.476339, 0.751257", \
                  "0.303018, 0.308179, 0.318858, 0.340413, 0.386588, 0.496258, 0.771127", \
                  "0.346588, 0.351751, 0.362432, 0.383984, 0.430161, 0.539833, 0.814738", \
                  "0.409201, 0.414363, 0.425045, 0.446601, 0.492774, 0.602449, 0.877313", \
                  "0.477641, 0.482808, 0.493492, 0.515049, 0.561228, 0.670904, 0.945784");
        }
        fall_transition (delay_7_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.0012607, 0.0031788, 0.0080149, 0.0202089, 0.0509549, 0.1284782");
          values ("0.0215208, 0.0252046, 0.0339009, 0.0551348, 0.109302, 0.251768, 0.617841", \
                  "0.0215212, 0.0252051, 0.0339035, 0.0551371, 0.109301, 0.251769, 0.617822", \
                  "0.0215223, 0.0252063, 0.0339077, 0.0551363, 0.109305, 0.251783, 0.617844", \
                  "0.0215226, 0.0252058, 0.0339092, 0.0551375, 0.109302, 0.25177, 0.617826", \
                  "0.0215262, 0.0252104, 0.0339074, 0.0551388, 0.109316, 0.25178, 0.61781", \
                  "0.0215293, 0.0252128, 0.033915, 0.055142, 0.109306, 0.251775, 0.617827", \
                  "0.021545, 0.0252262, 0.0339239, 0.0551507, 0.109316, 0.251733, 0.617637");
        }
      }
    }
  }
}
