/* hvmaj3_x1 at tt, leakage values taken from the leakage bench */
library (gridtmrgen_hv33_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  cell (hvmaj3_x1) {
    area : 20.16;
    cell_leakage_power : 0.8;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.4631;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.818;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.9235;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.8196;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.8508;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.9704;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.8703;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "A&B&C";
      value : 7.462e-1;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "(A&B)|(B&C)|(C&A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          values ("0.12, 0.18", \
                  "0.15, 0.22");
        }
      }
    }
  }
}
