/* Reader case for tests/test_crossview.py: pins in file order, one clock, pg_pins. */
library (demo_lib) {
  delay_model : table_lookup;
  cell (demo) {
    area : 1.0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
