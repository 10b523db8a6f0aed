/*
 * sorrel_tt.lib: written by `sorrel characterise --corner tt` from the netlists in build/reduced.
 * Every table comes from ngspice runs of those netlists with the kit's tt device models.
 * Cells left out for the kit median at tt: sky130_fd_sc_hd__mux4_2, sky130_fd_sc_hd__ebufn_2, sky130_fd_sc_hd__dfxtp_1 (trial run build/trial/sorrel/tt/trial-sorrel.toml).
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
  lu_table_template (delay_11_7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
      value : 0.0222675912;
      when : "!A";
    }
    leakage_power () {
      value : 0.0097547958;
      when : "A";
    }
    cell_leakage_power : 0.0160111935;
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
      capacitance : 0.0073424;
      rise_capacitance : 0.0073427;
      fall_capacitance : 0.007342;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.9335159;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061568, 0.0216046, 0.075812, 0.2660295, 0.9335159");
          values ("0.0632183, 0.0654812, 0.0725773, 0.0932226, 0.15504, 0.362165, 1.08601", \
                  "0.0660062, 0.0682665, 0.0753595, 0.0960112, 0.157866, 0.364992, 1.08844", \
                  "0.0734681, 0.0757285, 0.0828114, 0.103399, 0.165277, 0.372464, 1.09615", \
                  "0.0931457, 0.0953732, 0.10235, 0.122693, 0.184528, 0.392002, 1.11589", \
                  "0.128605, 0.130973, 0.138287, 0.159141, 0.221365, 0.429068, 1.15287", \
                  "0.17217, 0.175142, 0.183935, 0.206724, 0.269603, 0.477804, 1.20164", \
                  "0.190671, 0.194132, 0.204401, 0.229937, 0.294144, 0.501765, 1.22641", \
                  "0.199191, 0.203193, 0.215224, 0.245068, 0.31273, 0.519865, 1.24389");
        }
        rise_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061568, 0.0216046, 0.075812, 0.2660295, 0.9335159");
          values ("0.0207768, 0.0227468, 0.0295777, 0.0532549, 0.13786, 0.439299, 1.49938", \
                  "0.0207695, 0.0227557, 0.0295893, 0.0532579, 0.137866, 0.439313, 1.49927", \
                  "0.020761, 0.0227431, 0.0295777, 0.0532616, 0.137878, 0.4393, 1.4993", \
                  "0.0208168, 0.0227994, 0.029643, 0.0533218, 0.137873, 0.439309, 1.49932", \
                  "0.0245744, 0.0263866, 0.0327781, 0.0555516, 0.138721, 0.43927, 1.49927", \
                  "0.0348218, 0.0364399, 0.0419594, 0.0618927, 0.141256, 0.440407, 1.49919", \
                  "0.0429101, 0.0447233, 0.0505477, 0.0691085, 0.144093, 0.441072, 1.49943", \
                  "0.053132, 0.0552682, 0.0619224, 0.0807376, 0.14987, 0.441872, 1.49983");
        }
        cell_fall (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061568, 0.0216046, 0.075812, 0.2660295, 0.9335159");
          values ("0.0957895, 0.0977133, 0.103529, 0.11854, 0.154433, 0.25291, 0.580461", \
                  "0.0987124, 0.100634, 0.106443, 0.121482, 0.157399, 0.255886, 0.58347", \
                  "0.107194, 0.1091, 0.114885, 0.129881, 0.165811, 0.264315, 0.591883", \
                  "0.130782, 0.132682, 0.138439, 0.153364, 0.189274, 0.287808, 0.615418", \
                  "0.193585, 0.195492, 0.201236, 0.21614, 0.25214, 0.350853, 0.678528", \
                  "0.316051, 0.318507, 0.325931, 0.344577, 0.385068, 0.486613, 0.814189", \
                  "0.407367, 0.41017, 0.418697, 0.440332, 0.485814, 0.590284, 0.918725", \
                  "0.528296, 0.53147, 0.541241, 0.566365, 0.618968, 0.72905, 1.0578");
        }
        fall_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061568, 0.0216046, 0.075812, 0.2660295, 0.9335159");
          values ("0.022886, 0.0239321, 0.0273301, 0.0380507, 0.073522, 0.19935, 0.657447", \
                  "0.0228876, 0.0239296, 0.027331, 0.0380406, 0.0735165, 0.199351, 0.657369", \
                  "0.0228851, 0.0239271, 0.0273314, 0.038053, 0.0735137, 0.199411, 0.657342", \
                  "0.0228568, 0.0239039, 0.0273143, 0.038069, 0.073523, 0.199404, 0.65739", \
                  "0.024182, 0.0251551, 0.0283761, 0.0387436, 0.0738277, 0.19945, 0.657392", \
                  "0.0369422, 0.0380521, 0.0415552, 0.0514027, 0.0827491, 0.203192, 0.657511", \
                  "0.0465575, 0.0478052, 0.0517535, 0.0624984, 0.0924366, 0.207798, 0.658921", \
                  "0.0588056, 0.0601862, 0.0646489, 0.0768443, 0.107165, 0.215567, 0.661013");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    leakage_power () {
      value : 0.00020638;
      when : "!A";
    }
    leakage_power () {
      value : 0.0027078153;
      when : "A";
    }
    cell_leakage_power : 0.0014570977;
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
      capacitance : 0.0024226;
      rise_capacitance : 0.0024229;
      fall_capacitance : 0.0024223;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.1307362;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020106, 0.0031973, 0.0050843, 0.0080851, 0.0128569, 0.020445, 0.0517001, 0.1307362");
          values ("0.025396, 0.0320073, 0.0382188, 0.0478612, 0.0629432, 0.0866923, 0.124268, 0.183855, 0.429031, 1.04864", \
                  "0.0279574, 0.0345926, 0.040888, 0.0506735, 0.065938, 0.089809, 0.127579, 0.187264, 0.432424, 1.05224", \
                  "0.0366574, 0.0430864, 0.0492882, 0.0590384, 0.0743811, 0.0984575, 0.136372, 0.196236, 0.441695, 1.06169", \
                  "0.0586921, 0.0667945, 0.0735093, 0.0829951, 0.0980951, 0.122066, 0.159954, 0.220063, 0.466045, 1.0862", \
                  "0.0753754, 0.0858869, 0.0946077, 0.106577, 0.1225, 0.146244, 0.184077, 0.243997, 0.489999, 1.11054", \
                  "0.0973592, 0.111115, 0.12251, 0.138034, 0.15871, 0.18573, 0.223358, 0.283107, 0.529004, 1.14921", \
                  "0.126523, 0.144459, 0.159364, 0.179677, 0.206621, 0.241574, 0.286434, 0.346691, 0.592215, 1.2125", \
                  "0.16587, 0.188921, 0.208262, 0.234773, 0.269973, 0.315607, 0.373782, 0.447363, 0.694315, 1.31417", \
                  "0.220321, 0.249424, 0.274122, 0.308223, 0.354019, 0.413564, 0.48961, 0.585083, 0.859349, 1.47871", \
                  "0.255572, 0.288042, 0.315693, 0.354147, 0.406032, 0.474003, 0.560811, 0.669933, 0.976765, 1.59516", \
                  "0.297917, 0.333988, 0.364848, 0.407991, 0.466512, 0.543614, 0.642853, 0.767511, 1.1167, 1.74393");
        }
        rise_transition (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020106, 0.0031973, 0.0050843, 0.0080851, 0.0128569, 0.020445, 0.0517001, 0.1307362");
          values ("0.0218992, 0.0304678, 0.0388426, 0.0521687, 0.0733606, 0.107028, 0.16061, 0.245914, 0.596793, 1.48419", \
                  "0.0218998, 0.0304521, 0.0388313, 0.0521729, 0.0733616, 0.107047, 0.160646, 0.245836, 0.596987, 1.48453", \
                  "0.0220455, 0.0304479, 0.0388248, 0.0521599, 0.0733753, 0.10706, 0.160622, 0.245913, 0.59691, 1.48429", \
                  "0.0320789, 0.0377135, 0.0440141, 0.0550787, 0.0742727, 0.107041, 0.160683, 0.245824, 0.596763, 1.48435", \
                  "0.0418581, 0.0490205, 0.0548979, 0.0639472, 0.0805488, 0.109872, 0.160747, 0.245875, 0.596999, 1.48419", \
                  "0.0552947, 0.0641177, 0.071598, 0.0821559, 0.0964758, 0.121571, 0.166909, 0.246747, 0.596857, 1.48476", \
                  "0.0734568, 0.0849862, 0.0943949, 0.107449, 0.125066, 0.148894, 0.187376, 0.25798, 0.59688, 1.4847", \
                  "0.0972263, 0.112547, 0.125146, 0.142106, 0.164322, 0.193919, 0.233111, 0.292663, 0.601298, 1.4848", \
                  "0.128379, 0.148601, 0.165236, 0.187874, 0.217162, 0.255081, 0.303549, 0.367228, 0.635424, 1.48443", \
                  "0.147737, 0.170615, 0.189751, 0.215747, 0.249828, 0.293028, 0.348475, 0.418849, 0.672925, 1.48655", \
                  "0.170461, 0.196054, 0.217794, 0.247555, 0.286809, 0.337111, 0.400141, 0.479525, 0.730632, 1.49953");
        }
        cell_fall (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020106, 0.0031973, 0.0050843, 0.0080851, 0.0128569, 0.020445, 0.0517001, 0.1307362");
          values ("0.0132141, 0.0160442, 0.0187239, 0.0229049, 0.0294813, 0.0398649, 0.0563299, 0.0824592, 0.190025, 0.46188", \
                  "0.0158542, 0.0187537, 0.0214782, 0.0257137, 0.0323413, 0.0427646, 0.0592563, 0.0854147, 0.192995, 0.464917", \
                  "0.0223659, 0.0259742, 0.0289305, 0.0331921, 0.0398706, 0.0503577, 0.0669016, 0.0930911, 0.200728, 0.472636", \
                  "0.0308795, 0.036954, 0.0420044, 0.0489349, 0.0582006, 0.0703237, 0.0869403, 0.11314, 0.220809, 0.492734", \
                  "0.0351271, 0.0430125, 0.0496069, 0.0585881, 0.0705972, 0.0862882, 0.106526, 0.133223, 0.240799, 0.512698", \
                  "0.0383159, 0.0485925, 0.0571401, 0.0688588, 0.0844279, 0.104777, 0.130938, 0.164206, 0.273101, 0.544919", \
                  "0.0386976, 0.0520719, 0.0632007, 0.0784543, 0.0987607, 0.12517, 0.159044, 0.202111, 0.325444, 0.596818", \
                  "0.0333071, 0.0506591, 0.0651746, 0.0850136, 0.111434, 0.145828, 0.189827, 0.245464, 0.403409, 0.680779", \
                  "0.0171335, 0.0395568, 0.0582958, 0.084042, 0.118421, 0.163193, 0.220449, 0.292845, 0.496753, 0.816562", \
                  "0.0025375, 0.0279484, 0.0492476, 0.0785432, 0.117644, 0.168664, 0.234002, 0.316629, 0.548735, 0.910283", \
                  "-0.0182534, 0.0105081, 0.0346912, 0.0679067, 0.112414, 0.170529, 0.245002, 0.339088, 0.603549, 1.01416");
        }
        fall_transition (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020106, 0.0031973, 0.0050843, 0.0080851, 0.0128569, 0.020445, 0.0517001, 0.1307362");
          values ("0.0089604, 0.0124617, 0.0158806, 0.0213186, 0.0299776, 0.0437371, 0.0656007, 0.10041, 0.243703, 0.605952", \
                  "0.0089336, 0.0124521, 0.0158798, 0.0213193, 0.0299795, 0.0437368, 0.0656112, 0.100406, 0.243694, 0.60605", \
                  "0.0123422, 0.0147972, 0.0175175, 0.0222031, 0.0302064, 0.0437321, 0.0656149, 0.100411, 0.243707, 0.606027", \
                  "0.0216889, 0.0254873, 0.0287397, 0.0333416, 0.0396078, 0.0498435, 0.0684037, 0.100859, 0.243692, 0.606008", \
                  "0.0293741, 0.0341533, 0.0382032, 0.0438147, 0.0515253, 0.0620352, 0.077586, 0.106194, 0.243664, 0.605994", \
                  "0.0399959, 0.04618, 0.0513099, 0.0583858, 0.067925, 0.0806871, 0.0977569, 0.122021, 0.246158, 0.605992", \
                  "0.0547321, 0.0627511, 0.0693659, 0.078417, 0.0904569, 0.106341, 0.127425, 0.15499, 0.262943, 0.605988", \
                  "0.0752225, 0.0856328, 0.0942173, 0.105832, 0.121341, 0.141701, 0.168043, 0.202255, 0.307852, 0.614983", \
                  "0.104091, 0.117617, 0.128698, 0.14385, 0.164037, 0.190058, 0.223534, 0.266749, 0.393753, 0.662239", \
                  "0.122768, 0.138042, 0.150822, 0.168232, 0.191115, 0.220599, 0.258826, 0.307407, 0.448919, 0.710327", \
                  "0.145173, 0.162565, 0.177059, 0.196734, 0.222889, 0.256589, 0.300098, 0.354757, 0.513449, 0.783064");
        }
      }
    }
  }
}
