/*
 * kit.lib: hand-written for the energy comparison with the kit.
 * Made-up cells in the form of the kit's Liberty, whose rise_power and
 * fall_power carry plus and minus half of C_L VDD^2 (1.62 pJ/pF at 1.8 V).
 */
library (kit_tables) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0000000000, "pf");
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  voltage_map ("VGND", 0.0);
  voltage_map ("VPWR", 1.8);
  switching_power_split_model : "true";

  cell ("cell_a") {
    pin ("A") {
      direction : "input";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1 ("0.0100000000, 0.0500000000, 1.2000000000, 2.0000000000");
          values ("0.0045000000, 0.0046000000, 0.0052000000, 0.0058000000");
        }
        rise_power ("power_inputs_1") {
          index_1 ("0.0100000000, 0.0500000000, 1.2000000000, 2.0000000000");
          values ("0.0025000000, 0.0026000000, 0.0030000000, 0.0033000000");
        }
      }
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(A&B)";
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.0500000000, 1.2000000000, 2.0000000000");
          index_2 ("0.0005000000, 0.0200000000, 0.0800000000");
          values ("0.0002900000, -0.0300000000, -0.1256000000", \
                  "0.0003900000, -0.0299000000, -0.1254000000", \
                  "0.0018900000, -0.0284000000, -0.1236000000", \
                  "0.0026900000, -0.0276000000, -0.1230000000");
        }
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.0500000000, 1.2000000000, 2.0000000000");
          index_2 ("0.0005000000, 0.0200000000, 0.0800000000");
          values ("0.0050100000, 0.0449000000, 0.1896000000", \
                  "0.0052100000, 0.0452000000, 0.1906000000", \
                  "0.0093100000, 0.0494000000, 0.1996000000", \
                  "0.0108100000, 0.0514000000, 0.2046000000");
        }
      }
    }
  }

  cell ("cell_b") {
    pin ("A") {
      direction : "input";
    }
    pin ("C") {
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("TE") {
      direction : "input";
    }
    pin ("Z") {
      direction : "output";
      function : "(A&C&D)";
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("-0.0002000000, -0.0050000000", \
                  "0.0001000000, -0.0040000000");
        }
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0006000000, 0.0100000000", \
                  "0.0009000000, 0.0120000000");
        }
      }
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0010000000, 0.0012000000", \
                  "0.0011000000, 0.0013000000");
        }
        related_pin : "TE";
        rise_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0030000000, 0.0050000000", \
                  "0.0035000000, 0.0055000000");
        }
        when : "A";
      }
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0008000000, 0.0009000000", \
                  "0.0009500000, 0.0010500000");
        }
        related_pin : "TE";
        rise_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0020000000, 0.0040000000", \
                  "0.0025000000, 0.0045000000");
        }
        when : "!A";
      }
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0004000000, 0.0006000000", \
                  "0.0005000000, 0.0008000000");
        }
        related_pin : "D";
        rise_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0020000000, 0.0040000000", \
                  "0.0025000000, 0.0045000000");
        }
        when : "C";
      }
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0003000000, 0.0005000000", \
                  "0.0004000000, 0.0007000000");
        }
        related_pin : "D";
        rise_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0018000000, 0.0038000000", \
                  "0.0023000000, 0.0043000000");
        }
        when : "!C";
      }
    }
  }

  cell ("cell_c") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0001000000, 0.0002000000", \
                  "0.0003000000, 0.0004000000");
        }
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1 ("0.0100000000, 0.5000000000");
          index_2 ("0.0010000000, 0.0100000000");
          values ("0.0011000000, 0.0021000000", \
                  "0.0016000000, 0.0026000000");
        }
      }
    }
  }
}
