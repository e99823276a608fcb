/* Test input for ivrclk.verilog: ivrclk_sccerg_1__tt.lib with the delay template's axes in the
   other order (load first, loads listed largest first) and the delay values transposed to match,
   and time in ps.  The writer must pick the same points as from the original. */
library (ivrclk_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ps";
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
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.08, 0.02, 0.005, 0.001");
    index_2 ("1475.9");
  }
  lu_table_template (constraint_1x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1475.9");
    index_2 ("20, 200, 1000");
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
          values ("211.4, 230.1, 310.2");
        }
        fall_constraint (constraint_1x3) {
          values ("187.6, 201.2, 287.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x3) {
          values ("145.3, 152.2, 193.3");
        }
        fall_constraint (constraint_1x3) {
          values ("121.7, 130.1, 170.2");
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
          values ("93.1, 110.7, 198.5");
        }
        fall_constraint (constraint_1x3) {
          values ("134.2, 151.1, 243.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x3) {
          values ("-41.2, -37.7, 5.1");
        }
        fall_constraint (constraint_1x3) {
          values ("62.3, 68.8, 91.5");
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
          values ("812.3", "478.8", "391.2", "361.7");
        }
        rise_transition (delay_sine_1x4) {
          values ("612.1", "180.4", "72.2", "41.3");
        }
        cell_fall (delay_sine_1x4) {
          values ("776.5", "490.2", "405.1", "378.8");
        }
        fall_transition (delay_sine_1x4) {
          values ("501.2", "148.8", "61.1", "37.7");
        }
      }
    }
  }
}
