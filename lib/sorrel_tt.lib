/*
 * sorrel_tt.lib: written by `sorrel characterise --corner tt` from the netlists in build/reduced.
 * Every table comes from ngspice runs of those netlists with the kit's tt device models.
 * Cells left out for a missed accuracy gate: sky130_fd_sc_hd__a222oi_1, sky130_fd_sc_hd__ebufn_2, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux4_2, sky130_fd_sc_hd__nand2_1 (see signoff/pending).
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
  lu_table_template (delay_8_7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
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
          values ("0.0627, 0.0647896, 0.0714775, 0.0914681, 0.152685, 0.3594, 1.08258", \
                  "0.0655048, 0.0675943, 0.0742808, 0.0942742, 0.155523, 0.362261, 1.08541", \
                  "0.0730109, 0.0750974, 0.0817691, 0.101704, 0.162973, 0.369772, 1.09294", \
                  "0.0926084, 0.0946643, 0.101243, 0.12099, 0.18226, 0.389337, 1.11246", \
                  "0.127345, 0.129536, 0.136452, 0.156722, 0.218387, 0.425612, 1.14902", \
                  "0.169824, 0.172541, 0.180761, 0.202885, 0.26527, 0.472954, 1.19641", \
                  "0.187546, 0.190725, 0.20032, 0.224954, 0.288689, 0.495984, 1.21945", \
                  "0.194909, 0.198638, 0.209944, 0.23866, 0.305718, 0.51271, 1.23601");
        }
        rise_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.021911, 0.0238654, 0.0306647, 0.0543116, 0.139003, 0.440276, 1.49919", \
                  "0.0219132, 0.0238703, 0.0306642, 0.0543143, 0.138998, 0.440286, 1.49919", \
                  "0.0218969, 0.0238662, 0.0306572, 0.0543125, 0.138994, 0.440286, 1.49916", \
                  "0.0220011, 0.0239708, 0.0307686, 0.0543941, 0.138984, 0.440154, 1.49928", \
                  "0.0254739, 0.0272962, 0.0336855, 0.0564355, 0.13974, 0.440276, 1.49926", \
                  "0.034847, 0.0364701, 0.0420761, 0.0622989, 0.141964, 0.441085, 1.49931", \
                  "0.0424676, 0.0442656, 0.0500188, 0.0688989, 0.144559, 0.441779, 1.49947", \
                  "0.0521549, 0.0542159, 0.0607453, 0.0796453, 0.149823, 0.442327, 1.49937");
        }
        cell_fall (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.0930471, 0.0948107, 0.100219, 0.114567, 0.149736, 0.247647, 0.574813", \
                  "0.096071, 0.0978293, 0.103241, 0.117609, 0.152801, 0.250717, 0.577882", \
                  "0.104698, 0.106448, 0.111841, 0.126187, 0.161393, 0.259325, 0.586448", \
                  "0.12847, 0.130216, 0.135585, 0.149871, 0.185072, 0.283041, 0.610193", \
                  "0.191062, 0.192834, 0.198243, 0.212578, 0.247928, 0.346074, 0.673331", \
                  "0.311869, 0.314174, 0.321214, 0.33922, 0.379082, 0.48012, 0.807348", \
                  "0.401835, 0.404492, 0.412628, 0.433595, 0.47834, 0.582363, 0.910474", \
                  "0.520954, 0.523999, 0.533387, 0.557832, 0.609607, 0.719213, 1.04772");
        }
        fall_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061552, 0.021596, 0.075772, 0.2658543, 0.9327781");
          values ("0.022201, 0.0232245, 0.0265819, 0.0373019, 0.0727628, 0.198645, 0.656486", \
                  "0.022198, 0.0232275, 0.0265854, 0.0373035, 0.0727642, 0.198665, 0.656557", \
                  "0.0221954, 0.0232258, 0.0265834, 0.0373053, 0.0727739, 0.198665, 0.656568", \
                  "0.0221733, 0.0232002, 0.0265758, 0.0373248, 0.0727699, 0.198655, 0.656573", \
                  "0.0236643, 0.0246257, 0.0278051, 0.0381104, 0.0730983, 0.198741, 0.656384", \
                  "0.0353769, 0.0364877, 0.0399998, 0.0499016, 0.0815637, 0.20228, 0.656658", \
                  "0.0441054, 0.0453818, 0.0493708, 0.0601856, 0.090534, 0.206506, 0.657975", \
                  "0.0550732, 0.0565293, 0.0611192, 0.073455, 0.104169, 0.213675, 0.659638");
        }
      }
    }
  }
}
