/* Test input for ivrclk.verilog, written by hand in the format the characterization writes
   (standard Liberty, time unit 1ns).  The numbers are made up: distinct at every table point so a
   test can tell which point the writer picked.  Not a view of the cell. */
library (ivrclk_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  slew_lower_threshold_pct_rise : 10.0;
  slew_upper_threshold_pct_rise : 90.0;
  slew_lower_threshold_pct_fall : 10.0;
  slew_upper_threshold_pct_fall : 90.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  lu_table_template (delay_sine_1x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.4759");
    index_2 ("0.001, 0.005, 0.02, 0.08");
  }
  lu_table_template (constraint_1x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1.4759");
    index_2 ("0.02, 0.2, 1.0");
  }
  cell (ivrclk_sccerg_1) {
    area : 12.7008;
    ff (IQ,IQN) {
      next_state : "(D&!EN)|(IQ&EN)";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x3) {
          values ("0.2114, 0.2301, 0.3102");
        }
        fall_constraint (constraint_1x3) {
          values ("0.1876, 0.2012, 0.2871");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x3) {
          values ("0.1453, 0.1522, 0.1933");
        }
        fall_constraint (constraint_1x3) {
          values ("0.1217, 0.1301, 0.1702");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x3) {
          values ("0.0931, 0.1107, 0.1985");
        }
        fall_constraint (constraint_1x3) {
          values ("0.1342, 0.1511, 0.2433");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x3) {
          values ("-0.0412, -0.0377, 0.0051");
        }
        fall_constraint (constraint_1x3) {
          values ("0.0623, 0.0688, 0.0915");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.08;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_sine_1x4) {
          values ("0.3617, 0.3912, 0.4788, 0.8123");
        }
        rise_transition (delay_sine_1x4) {
          values ("0.0413, 0.0722, 0.1804, 0.6121");
        }
        cell_fall (delay_sine_1x4) {
          values ("0.3788, 0.4051, 0.4902, 0.7765");
        }
        fall_transition (delay_sine_1x4) {
          values ("0.0377, 0.0611, 0.1488, 0.5012");
        }
      }
    }
  }
}
