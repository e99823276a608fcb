/* Damage case for the Liberty read check: a flop whose next_state names a pin the cell does not
   have (ENB for EN) and a timing arc without its transition table.  OpenSTA reads it but warns. */
library (liberty_unsupported) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  nom_voltage : 1.2;
  cell (probe_flop) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!ENB)|(IQ&EN)";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (EN) { direction : input; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.2"); }
      }
    }
  }
}
