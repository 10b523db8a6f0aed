/*
 * own.lib: hand-written for the energy comparison with the kit.
 * Made-up cells in the form of the project's Liberty, energies without
 * the split of C_L VDD^2. Indices differ from those of kit.lib.
 */
library (own) {
  technology (cmos);
  delay_model : table_lookup;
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
  }
  voltage_map (VGND, 0.0);
  voltage_map (VPWR, 1.8);

  cell ("cell_a") {
    pin ("A") {
      direction : input;
      internal_power () {
        related_pg_pin : "VPWR";
        when : "B";
        rise_power (energy_3) {
          index_1 ("0.005, 0.1, 1.5");
          values ("0.0020, 0.0022, 0.0031");
        }
        fall_power (energy_3) {
          index_1 ("0.005, 0.1, 1.5");
          values ("0.0040, 0.0043, 0.0055");
        }
      }
      internal_power () {
        related_pg_pin : "VPWR";
        when : "!B";
        rise_power (energy_3) {
          index_1 ("0.005, 0.1, 1.5");
          values ("0.0010, 0.0012, 0.0016");
        }
        fall_power (energy_3) {
          index_1 ("0.005, 0.1, 1.5");
          values ("0.0030, 0.0034, 0.0041");
        }
      }
    }
    pin ("B") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "A&B";
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_3_3) {
          index_1 ("0.005, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.1");
          values ("0.0040, 0.0110, 0.0800", \
                  "0.0045, 0.0120, 0.0830", \
                  "0.0090, 0.0170, 0.0910");
        }
        fall_power (energy_3_3) {
          index_1 ("0.005, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.1");
          values ("0.0010, 0.0020, 0.0050", \
                  "0.0012, 0.0023, 0.0056", \
                  "0.0030, 0.0041, 0.0077");
        }
      }
    }
  }

  cell ("cell_b") {
    pin ("A") {
      direction : input;
    }
    pin ("C") {
      direction : input;
    }
    pin ("D") {
      direction : input;
    }
    pin ("TE") {
      direction : input;
    }
    pin ("W") {
      direction : output;
      function : "A&C";
    }
    pin ("Z") {
      direction : output;
      function : "A&C&D";
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0008, 0.0060", \
                  "0.0010, 0.0070");
        }
        fall_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0002, 0.0004", \
                  "0.0003, 0.0005");
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        when : "A";
        rise_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0031, 0.0050", \
                  "0.0036, 0.0056");
        }
        fall_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0010, 0.0012", \
                  "0.0011, 0.0014");
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0021, 0.0041", \
                  "0.0026, 0.0046");
        }
        fall_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0005, 0.0007", \
                  "0.0006, 0.0009");
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : "VPWR";
        rise_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0011, 0.0021", \
                  "0.0016, 0.0026");
        }
        fall_power (energy_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0001, 0.0002", \
                  "0.0003, 0.0004");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        equal_or_opposite_output : "W";
        rise_power (energy_2_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          index_3 ("0.001, 0.01");
          values ("0.0030, 0.0040", "0.0050, 0.0060", \
                  "0.0035, 0.0045", "0.0055, 0.0065");
        }
        fall_power (energy_2_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          index_3 ("0.001, 0.01");
          values ("0.0010, 0.0011", "0.0012, 0.0013", \
                  "0.0014, 0.0015", "0.0016, 0.0017");
        }
      }
    }
  }

  cell ("cell_c") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
    }
  }
}
