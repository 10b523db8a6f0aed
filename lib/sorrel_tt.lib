/*
 * sorrel_tt.lib: written by `sorrel characterise --corner tt` from the netlists in build/reduced.
 * Every table comes from ngspice runs of those netlists with the kit's tt device models.
 * Cells left out for a missed accuracy gate: sky130_fd_sc_hd__inv_1 (see signoff/pending).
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
      capacitance : 0.0071883;
      rise_capacitance : 0.0071898;
      fall_capacitance : 0.0071868;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.932619;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061548, 0.0215942, 0.0757634, 0.2658165, 0.932619");
          values ("0.0626981, 0.0647854, 0.0714723, 0.0914585, 0.152664, 0.359405, 1.08256", \
                  "0.0655048, 0.0675938, 0.0742734, 0.0942662, 0.155515, 0.362238, 1.08497", \
                  "0.0730103, 0.0750949, 0.0817604, 0.101701, 0.162976, 0.369751, 1.09281", \
                  "0.0926065, 0.0946587, 0.101234, 0.120988, 0.182261, 0.389261, 1.11231", \
                  "0.127341, 0.129531, 0.136448, 0.156716, 0.218381, 0.425619, 1.14854", \
                  "0.169812, 0.172531, 0.180751, 0.202868, 0.265261, 0.472925, 1.1968", \
                  "0.18753, 0.190717, 0.200322, 0.224942, 0.288663, 0.495966, 1.21946", \
                  "0.194911, 0.198636, 0.209926, 0.238651, 0.305683, 0.512687, 1.23582");
        }
        rise_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061548, 0.0215942, 0.0757634, 0.2658165, 0.932619");
          values ("0.0219279, 0.0238803, 0.0306458, 0.0543095, 0.13898, 0.440197, 1.49919", \
                  "0.0219242, 0.0238826, 0.0306625, 0.0543146, 0.138924, 0.440153, 1.49917", \
                  "0.0219065, 0.0238534, 0.0306518, 0.0542964, 0.139005, 0.440149, 1.49894", \
                  "0.0220196, 0.0239556, 0.030754, 0.0543709, 0.139005, 0.440061, 1.49918", \
                  "0.0254735, 0.02729, 0.0336737, 0.0564189, 0.139752, 0.440334, 1.49917", \
                  "0.0348512, 0.0364954, 0.0420407, 0.0622864, 0.141996, 0.440968, 1.49902", \
                  "0.0424758, 0.0442629, 0.0500313, 0.0688723, 0.144556, 0.441533, 1.4994", \
                  "0.0521115, 0.0542002, 0.0607465, 0.0795996, 0.149766, 0.442385, 1.49988");
        }
        cell_fall (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061548, 0.0215942, 0.0757634, 0.2658165, 0.932619");
          values ("0.0930482, 0.0948096, 0.10021, 0.114558, 0.149724, 0.247625, 0.574701", \
                  "0.0960701, 0.0978251, 0.103241, 0.117606, 0.152791, 0.250704, 0.577761", \
                  "0.104694, 0.106447, 0.111843, 0.126183, 0.161385, 0.25931, 0.586426", \
                  "0.128469, 0.130209, 0.135576, 0.149865, 0.185062, 0.283026, 0.610107", \
                  "0.191065, 0.192838, 0.198249, 0.212579, 0.247918, 0.346052, 0.673274", \
                  "0.311887, 0.314172, 0.32121, 0.339208, 0.379078, 0.480102, 0.807298", \
                  "0.401824, 0.404482, 0.412638, 0.433602, 0.47833, 0.582336, 0.910431", \
                  "0.520935, 0.524011, 0.533394, 0.557793, 0.609608, 0.719156, 1.04761");
        }
        fall_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017543, 0.0061548, 0.0215942, 0.0757634, 0.2658165, 0.932619");
          values ("0.0221945, 0.0232177, 0.0265766, 0.0372954, 0.0727519, 0.198663, 0.656367", \
                  "0.0221935, 0.0232233, 0.0265811, 0.037295, 0.0727587, 0.198682, 0.656374", \
                  "0.0221985, 0.0232177, 0.0265795, 0.0372866, 0.0727466, 0.19869, 0.656468", \
                  "0.0221703, 0.0232025, 0.0265745, 0.0373126, 0.0727661, 0.198684, 0.656311", \
                  "0.0236687, 0.0246139, 0.0277872, 0.0381033, 0.0731071, 0.198672, 0.656455", \
                  "0.0353707, 0.0364869, 0.0399872, 0.0498862, 0.0815499, 0.202288, 0.656453", \
                  "0.0440839, 0.0453775, 0.0493793, 0.0601693, 0.090536, 0.206523, 0.657643", \
                  "0.0550517, 0.0565276, 0.0611097, 0.0734422, 0.104137, 0.213654, 0.659525");
        }
      }
    }
  }
}
