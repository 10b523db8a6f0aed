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
  power_lut_template (energy_7_7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_8_7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_11_7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_11_10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
  power_lut_template (hidden_7) {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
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
      capacitance : 0.0073422;
      rise_capacitance : 0.0073427;
      fall_capacitance : 0.0073417;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.9334953;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061567, 0.0216043, 0.0758109, 0.2660246, 0.9334953");
          values ("0.042786108, 0.043029615, 0.043807346, 0.045776368, 0.048054415, 0.049052938, 0.049344112", \
                  "0.042540639, 0.042782697, 0.043556823, 0.04552729, 0.047865341, 0.048869157, 0.049128081", \
                  "0.042077937, 0.042319869, 0.043082329, 0.044946328, 0.047303653, 0.048417421, 0.048691978", \
                  "0.041297851, 0.041487264, 0.042073, 0.043522688, 0.045810686, 0.047419291, 0.04793724", \
                  "0.040627609, 0.040730246, 0.041077147, 0.042069539, 0.04405954, 0.046143787, 0.047111821", \
                  "0.041393262, 0.041405969, 0.041509086, 0.042010773, 0.043433167, 0.045579908, 0.047075099", \
                  "0.043022073, 0.0429708, 0.042920351, 0.043136209, 0.044182448, 0.046173536, 0.047867381", \
                  "0.046280911, 0.046133405, 0.045870015, 0.045733337, 0.046313735, 0.04801085, 0.049809272");
        }
        fall_power (energy_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061567, 0.0216043, 0.0758109, 0.2660246, 0.9334953");
          values ("0.066921721, 0.067101546, 0.067772891, 0.069686775, 0.072042694, 0.073205767, 0.073583019", \
                  "0.066476992, 0.066653394, 0.067321699, 0.069255023, 0.071650164, 0.072819912, 0.073192032", \
                  "0.065828294, 0.065996163, 0.06663961, 0.068528686, 0.070957061, 0.072157957, 0.072529601", \
                  "0.065077916, 0.065235532, 0.065822563, 0.067522175, 0.069928493, 0.071299249, 0.071745386", \
                  "0.064563317, 0.064646173, 0.065006389, 0.066254804, 0.068605787, 0.070501953, 0.071271055", \
                  "0.066046759, 0.065973257, 0.065920121, 0.066435027, 0.068267162, 0.070521841, 0.071749538", \
                  "0.068247852, 0.068070623, 0.067737106, 0.067760648, 0.069129364, 0.071371726, 0.072816801", \
                  "0.072179573, 0.071879876, 0.071202038, 0.070597501, 0.071345586, 0.073395578, 0.075003601");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061567, 0.0216043, 0.0758109, 0.2660246, 0.9334953");
          values ("0.0632178, 0.0654812, 0.0725764, 0.0932219, 0.155048, 0.36216, 1.08599", \
                  "0.0660061, 0.0682674, 0.0753597, 0.0960111, 0.157869, 0.36498, 1.08887", \
                  "0.0734678, 0.0757295, 0.0828129, 0.103398, 0.165275, 0.372447, 1.09612", \
                  "0.093146, 0.0953732, 0.10235, 0.12269, 0.184531, 0.392026, 1.11586", \
                  "0.128604, 0.130972, 0.138287, 0.159141, 0.221363, 0.429036, 1.15284", \
                  "0.172169, 0.17514, 0.183936, 0.206724, 0.269599, 0.477789, 1.2016", \
                  "0.19067, 0.194125, 0.204402, 0.229937, 0.294141, 0.501777, 1.22635", \
                  "0.199192, 0.203194, 0.215225, 0.245071, 0.312729, 0.519866, 1.24387");
        }
        rise_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061567, 0.0216043, 0.0758109, 0.2660246, 0.9334953");
          values ("0.0207771, 0.0227577, 0.029583, 0.053254, 0.1379, 0.439296, 1.49935", \
                  "0.0207722, 0.0227575, 0.0295893, 0.0532464, 0.137855, 0.439384, 1.49894", \
                  "0.0207687, 0.0227359, 0.0295785, 0.0532582, 0.137869, 0.439389, 1.49927", \
                  "0.0208121, 0.0227999, 0.0296414, 0.0533145, 0.137912, 0.439238, 1.49929", \
                  "0.0245704, 0.0263835, 0.0327789, 0.055552, 0.138712, 0.439379, 1.49924", \
                  "0.0348228, 0.0364532, 0.0419408, 0.0618944, 0.14123, 0.44031, 1.49914", \
                  "0.0429028, 0.0447307, 0.0505505, 0.0690908, 0.144046, 0.441056, 1.49918", \
                  "0.0531337, 0.0552732, 0.0619355, 0.0807368, 0.149869, 0.441917, 1.49985");
        }
        cell_fall (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061567, 0.0216043, 0.0758109, 0.2660246, 0.9334953");
          values ("0.0957877, 0.0977133, 0.10353, 0.11854, 0.154433, 0.252903, 0.580462", \
                  "0.0987127, 0.100633, 0.106443, 0.121482, 0.157398, 0.255884, 0.583443", \
                  "0.107193, 0.1091, 0.114883, 0.129883, 0.165812, 0.264312, 0.591872", \
                  "0.130781, 0.132683, 0.138437, 0.153363, 0.189273, 0.287807, 0.615384", \
                  "0.193586, 0.195491, 0.201238, 0.216139, 0.252139, 0.350852, 0.678534", \
                  "0.316052, 0.318512, 0.325939, 0.344574, 0.38507, 0.486612, 0.814183", \
                  "0.407374, 0.410168, 0.418697, 0.440332, 0.48582, 0.590281, 0.918723", \
                  "0.528299, 0.531472, 0.541237, 0.566365, 0.618973, 0.72905, 1.05776");
        }
        fall_transition (delay_8_7) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.2240702, 0.5797459, 0.9325336, 1.5");
          index_2 ("0.0005, 0.0017545, 0.0061567, 0.0216043, 0.0758109, 0.2660246, 0.9334953");
          values ("0.0228838, 0.0239305, 0.027332, 0.0380468, 0.0735256, 0.199406, 0.657382", \
                  "0.0228871, 0.0239328, 0.0273307, 0.0380439, 0.0735172, 0.199357, 0.657346", \
                  "0.022884, 0.0239266, 0.0273291, 0.0380518, 0.0735301, 0.199364, 0.657345", \
                  "0.0228534, 0.0239038, 0.0273164, 0.0380677, 0.0735278, 0.199401, 0.657423", \
                  "0.0241812, 0.0251565, 0.0283724, 0.0387469, 0.0738224, 0.199412, 0.657375", \
                  "0.036942, 0.0380506, 0.0415629, 0.0514073, 0.0827714, 0.203193, 0.657511", \
                  "0.0465572, 0.047804, 0.0517549, 0.0624983, 0.0924192, 0.207784, 0.658921", \
                  "0.0588077, 0.0601821, 0.0646596, 0.0768461, 0.107153, 0.215569, 0.660929");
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
      capacitance : 0.0024227;
      rise_capacitance : 0.0024229;
      fall_capacitance : 0.0024225;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.1307648;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020107, 0.0031975, 0.0050848, 0.0080859, 0.0128585, 0.020448, 0.0517096, 0.1307648");
          values ("0.007028285, 0.007147034, 0.007213382, 0.007274388, 0.007325603, 0.007364955, 0.007393094, 0.007412881, 0.007429021, 0.007438385", \
                  "0.006762292, 0.006891553, 0.006980939, 0.007077823, 0.007171148, 0.007250964, 0.007313922, 0.007359038, 0.007410279, 0.00743186", \
                  "0.006539937, 0.006630769, 0.00670495, 0.006801402, 0.00691516, 0.007034633, 0.007145196, 0.007236618, 0.007353834, 0.007408721", \
                  "0.006441724, 0.006484394, 0.006523081, 0.006579352, 0.006658306, 0.006762388, 0.006886138, 0.007015327, 0.007228727, 0.007351155", \
                  "0.006455036, 0.006475343, 0.006495858, 0.006530525, 0.006582364, 0.006657772, 0.006759405, 0.006882652, 0.007130875, 0.007300848", \
                  "0.006528069, 0.006527187, 0.006531022, 0.006541253, 0.006564329, 0.00660674, 0.006673004, 0.006767889, 0.007014323, 0.007227044", \
                  "0.006698251, 0.006672946, 0.006657153, 0.006642217, 0.006633008, 0.00663502, 0.006658978, 0.006709025, 0.006901574, 0.007137099", \
                  "0.007033728, 0.00697618, 0.006935579, 0.006888858, 0.006839735, 0.00679449, 0.006761226, 0.006752407, 0.006836072, 0.007041645", \
                  "0.007654762, 0.007549453, 0.007473577, 0.007383181, 0.007280763, 0.007172047, 0.007065931, 0.006973708, 0.006888814, 0.006982402", \
                  "0.008132727, 0.007994354, 0.007894416, 0.007774648, 0.007637792, 0.007489, 0.007336203, 0.007191735, 0.006992386, 0.006989577", \
                  "0.008769641, 0.008590184, 0.00846013, 0.008303879, 0.008124704, 0.007927405, 0.007719355, 0.007512537, 0.007173585, 0.007041892");
        }
        fall_power (energy_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020107, 0.0031975, 0.0050848, 0.0080859, 0.0128585, 0.020448, 0.0517096, 0.1307648");
          values ("-0.000436937, -0.000379338, -0.000349738, -0.000324166, -0.000304256, -0.000290103, -0.000280433, -0.000274047, -0.000264827, -0.000262067", \
                  "-0.000629246, -0.000531294, -0.000473086, -0.000417656, -0.000370901, -0.000335161, -0.000309994, -0.000292936, -0.000273762, -0.000266403", \
                  "-0.000904229, -0.000785404, -0.000701388, -0.000609096, -0.000520006, -0.00044382, -0.000385087, -0.000342986, -0.000295192, -0.000274931", \
                  "-0.001141811, -0.001054287, -0.000979735, -0.000881699, -0.000766859, -0.000647961, -0.000540771, -0.000454466, -0.000345783, -0.00029606", \
                  "-0.001193661, -0.001136472, -0.001082605, -0.001004008, -0.000899804, -0.000777566, -0.000653203, -0.000542508, -0.000390285, -0.000315522", \
                  "-0.00117377, -0.00114944, -0.001121013, -0.001073141, -0.00099883, -0.000895813, -0.000773152, -0.000648386, -0.000450883, -0.00034363", \
                  "-0.001045499, -0.001058132, -0.001058887, -0.001048193, -0.001017227, -0.000957239, -0.00086508, -0.000749811, -0.000524965, -0.000381178", \
                  "-0.00073707, -0.000796485, -0.000833565, -0.000869439, -0.000894449, -0.00089681, -0.000865892, -0.000797209, -0.000595158, -0.000424155", \
                  "-0.000119673, -0.000241845, -0.000328944, -0.000428003, -0.000529247, -0.000618456, -0.000680004, -0.000701013, -0.00061098, -0.000454755", \
                  "0.000367811, 0.00020655, 0.000087985, -0.000051955, -0.000202877, -0.000349152, -0.000472781, -0.000556191, -0.000568686, -0.000451969", \
                  "0.001021901, 0.000816455, 0.000661572, 0.000473671, 0.000262824, 0.000046818, -0.000152491, -0.000314449, -0.000466201, -0.000422845");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020107, 0.0031975, 0.0050848, 0.0080859, 0.0128585, 0.020448, 0.0517096, 0.1307648");
          values ("0.0253942, 0.0320066, 0.03822, 0.0478632, 0.0629447, 0.0866973, 0.124276, 0.1839, 0.429112, 1.04852", \
                  "0.0279544, 0.0345952, 0.0408841, 0.0506704, 0.0659448, 0.0898646, 0.12759, 0.187268, 0.432444, 1.05212", \
                  "0.0366579, 0.0430888, 0.0492886, 0.0590556, 0.0743702, 0.0984492, 0.136387, 0.196243, 0.44173, 1.06177", \
                  "0.0586931, 0.066798, 0.0735098, 0.082998, 0.0981124, 0.122068, 0.160007, 0.220016, 0.466016, 1.08625", \
                  "0.0753705, 0.0858837, 0.094608, 0.106572, 0.122504, 0.146241, 0.18409, 0.24408, 0.490007, 1.11077", \
                  "0.0973602, 0.111112, 0.122506, 0.138037, 0.158699, 0.185741, 0.223344, 0.283139, 0.529118, 1.14972", \
                  "0.126527, 0.144455, 0.159369, 0.179682, 0.20661, 0.241582, 0.286436, 0.346715, 0.592284, 1.21299", \
                  "0.165851, 0.188921, 0.2083, 0.234771, 0.270011, 0.315643, 0.373799, 0.447397, 0.694203, 1.31465", \
                  "0.220317, 0.249431, 0.274111, 0.308263, 0.35401, 0.413584, 0.489575, 0.585128, 0.859421, 1.47899", \
                  "0.255571, 0.288042, 0.315697, 0.35417, 0.406037, 0.47398, 0.560801, 0.669973, 0.976841, 1.5953", \
                  "0.297926, 0.334016, 0.364858, 0.408001, 0.466525, 0.543644, 0.642816, 0.767663, 1.11686, 1.74419");
        }
        rise_transition (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020107, 0.0031975, 0.0050848, 0.0080859, 0.0128585, 0.020448, 0.0517096, 0.1307648");
          values ("0.0219014, 0.0304662, 0.0388413, 0.0521705, 0.0733656, 0.107089, 0.160628, 0.245919, 0.596912, 1.48509", \
                  "0.0218956, 0.030463, 0.03884, 0.0521604, 0.0733656, 0.10705, 0.160686, 0.245885, 0.597044, 1.48494", \
                  "0.0220492, 0.0304499, 0.0388351, 0.0521715, 0.0733652, 0.107038, 0.160632, 0.245935, 0.597074, 1.48474", \
                  "0.0320819, 0.0376928, 0.0440339, 0.0551168, 0.0742682, 0.107051, 0.160647, 0.24586, 0.596919, 1.4847", \
                  "0.0418517, 0.0490474, 0.0549133, 0.0639761, 0.0805331, 0.109864, 0.160804, 0.245898, 0.597065, 1.4845", \
                  "0.0552839, 0.0641507, 0.0715998, 0.0821806, 0.0965439, 0.121571, 0.167039, 0.246789, 0.597079, 1.48496", \
                  "0.0734637, 0.0849794, 0.0944163, 0.10744, 0.125192, 0.148909, 0.187263, 0.258005, 0.596977, 1.48455", \
                  "0.0972615, 0.112543, 0.125131, 0.142037, 0.164498, 0.193942, 0.233125, 0.292837, 0.601452, 1.48459", \
                  "0.128366, 0.148591, 0.165283, 0.187864, 0.217302, 0.254973, 0.303829, 0.367336, 0.635702, 1.48465", \
                  "0.147729, 0.170616, 0.189754, 0.215642, 0.24975, 0.293378, 0.348446, 0.418869, 0.672987, 1.48678", \
                  "0.170487, 0.196089, 0.217802, 0.247578, 0.286821, 0.337118, 0.400079, 0.479021, 0.730881, 1.4999");
        }
        cell_fall (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020107, 0.0031975, 0.0050848, 0.0080859, 0.0128585, 0.020448, 0.0517096, 0.1307648");
          values ("0.0132147, 0.0160438, 0.0187219, 0.0229057, 0.0294814, 0.0398698, 0.0563358, 0.0824769, 0.190058, 0.46198", \
                  "0.0158541, 0.0187517, 0.0214804, 0.025715, 0.032343, 0.0427709, 0.059261, 0.085426, 0.193026, 0.465021", \
                  "0.0223659, 0.0259715, 0.0289309, 0.0331929, 0.0398722, 0.0503608, 0.0669091, 0.0931125, 0.200761, 0.472738", \
                  "0.0308825, 0.0369468, 0.0419952, 0.0489263, 0.0582003, 0.070331, 0.0869501, 0.113151, 0.220841, 0.492866", \
                  "0.0351292, 0.04302, 0.0495942, 0.0585846, 0.0705919, 0.0863133, 0.106534, 0.133233, 0.240827, 0.512805", \
                  "0.0383203, 0.0485736, 0.0571466, 0.0688662, 0.0844336, 0.104824, 0.13095, 0.164218, 0.273134, 0.54503", \
                  "0.0387041, 0.0520646, 0.0632018, 0.0784409, 0.0987628, 0.125199, 0.159138, 0.20213, 0.32548, 0.596914", \
                  "0.0333254, 0.050675, 0.0651659, 0.084993, 0.11144, 0.145837, 0.189918, 0.245526, 0.403454, 0.68088", \
                  "0.0171076, 0.0395422, 0.0582856, 0.084075, 0.118392, 0.163251, 0.220466, 0.292867, 0.496803, 0.81666", \
                  "0.0025337, 0.0279428, 0.0492639, 0.078561, 0.117646, 0.168678, 0.234024, 0.316659, 0.548791, 0.91039", \
                  "-0.0182389, 0.0105082, 0.0346953, 0.0679329, 0.112424, 0.170546, 0.245024, 0.339121, 0.603613, 1.01428");
        }
        fall_transition (delay_11_10) {
          index_1 ("0.005, 0.0129367, 0.0334716, 0.0866025, 0.139302, 0.2240702, 0.3604217, 0.5797459, 0.9325336, 1.1827089, 1.5");
          index_2 ("0.0005, 0.0012644, 0.0020107, 0.0031975, 0.0050848, 0.0080859, 0.0128585, 0.020448, 0.0517096, 0.1307648");
          values ("0.0089605, 0.0124614, 0.0158792, 0.0213194, 0.0299779, 0.0437371, 0.0656106, 0.100418, 0.243747, 0.606085", \
                  "0.0089338, 0.012453, 0.015876, 0.0213201, 0.0299817, 0.0437356, 0.0656191, 0.100419, 0.243733, 0.606188", \
                  "0.0123422, 0.0148019, 0.0175204, 0.022204, 0.0302084, 0.0437356, 0.0656239, 0.100423, 0.24375, 0.606165", \
                  "0.0216897, 0.0254861, 0.028751, 0.0333458, 0.0396149, 0.0498581, 0.0684106, 0.100873, 0.243736, 0.606155", \
                  "0.029374, 0.0341615, 0.0381928, 0.0438275, 0.0515287, 0.0619848, 0.0775806, 0.106206, 0.243718, 0.606124", \
                  "0.0400025, 0.0461666, 0.0513174, 0.0583845, 0.0679166, 0.0806344, 0.0977541, 0.122057, 0.246201, 0.606158", \
                  "0.0547478, 0.0626979, 0.0693666, 0.0783537, 0.0905014, 0.106364, 0.127378, 0.154994, 0.262973, 0.606137", \
                  "0.0752877, 0.0856775, 0.0941913, 0.105854, 0.121345, 0.141704, 0.168026, 0.202244, 0.307899, 0.615105", \
                  "0.104136, 0.117643, 0.128697, 0.143967, 0.164046, 0.190125, 0.223547, 0.266762, 0.393785, 0.662352", \
                  "0.122784, 0.138097, 0.150861, 0.168228, 0.191105, 0.220608, 0.258838, 0.307424, 0.448956, 0.710439", \
                  "0.145134, 0.16265, 0.177059, 0.196855, 0.222896, 0.256595, 0.300111, 0.354778, 0.513488, 0.783159");
        }
      }
    }
  }
}
