/*
 * ivrclk_sccerg_1 at ff (ivrclk_fast_1p32V_m40C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/char.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_sccerg_1/pex/ivrclk_sccerg_1.pex.spice (extracted, sha256 6328c156551d0b87).  Area: views/lef/ivrclk_sccerg_1.lef SIZE 20.64 BY 3.78.
 * Corner: mos_ff, VDD 1.32 V, -40 C.
 * Clock: resonant sine SIN(vdd/2 vdd/2 2e+08 0 0 -90); edge = its rising 50% crossing.
 * Transition index: the sine's 10-90% edge, 1.47584 ns (asin(0.8)/(pi f)); slew thresholds
 * 10/90, delay thresholds 50.  D and EN bench ramps are linear with the same 10-90% time.
 * Reference arrival: D, and EN rising, 1.25 ns (T/4, the sine's trough) before
 * the edge; EN falling 3 ns (0.6 T) before, since CKB = NOR(CLK, EN) charges
 * only while both are low.  Not half a period before: that is the falling crossing, where clk->Q
 * sits between its two plateaus (data arriving while CLK is high gives a faster clk->Q); the
 * tables use the slower plateau.  One edge sets the state first; the next edge is measured.
 * Setup/hold: bisection over [-1, lead] ns (setup) and [-1.25, 2] ns (hold):
 * 4 interior probes, required monotonic (fail...fail pass...pass), then 10 halvings (~0.5 ps);
 * the value is the passing end.  Pass, when the edge must capture: Q ends within 10% of VDD of
 * the new value 3T/4 after the edge AND clk->Q <= 1.10 x the reference clk->Q; when EN must block
 * the capture: Q stays within 10% of VDD of its old value.  Q load 5 fF.  Each figure is the
 * worse of the two output directions.
 * Power convention (one for all tables): energies are VDD supply energy, integral of VDD*i(VDD)
 * over whole clock cycles; the sine source's own energy is in no table.  CLK internal_power
 * (when EN/D/Q): supply energy of one whole cycle without data change, half as rise_power and
 * half as fall_power.  Q internal_power (related CLK): supply energy of the cycle in which Q
 * switches during steady toggling (the edge before switched it the other way), minus the mean
 * no-change cycle energy (EN low), minus C_L*VDD^2/2.  So CLK pin energy + Q arc energy + the
 * tool's switching energy C_L*VDD^2/2 = that cycle's supply energy.  (The clk->Q tables come
 * from a capture after a no-change cycle instead: it is ~3% slower, the conservative history.)
 * Leakage: VDD*I(VDD) at the DC operating point (storage node set by .nodeset), per state;
 * cell_leakage_power is the mean of the 16 states.
 * Pin capacitance: charge into the pin during its own ramp only / VDD (CLK: during the sine's
 * rising and falling halves, EN low).
 * .tran maximum step 5 ps (clk->Q tables), 10 ps (other benches).
 */
library (ivrclk_fast_1p32V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  lu_table_template (ivrclk_delay_sine_x_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.47584");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
  }
  lu_table_template (ivrclk_constraint_sine) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1.47584");
    index_2 ("1.47584");
  }
  power_lut_template (ivrclk_power_sine_x_load) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.47584");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (ivrclk_power_sine) {
    variable_1 : input_transition_time;
    index_1 ("1.47584");
  }
  cell (ivrclk_sccerg_1) {
    area : 78.0192;
    cell_leakage_power : 597.46;
    leakage_power () {
      value : 1000.51;
      when : "!CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 430.026;
      when : "!CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 787.756;
      when : "!CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 348.403;
      when : "!CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 880.297;
      when : "!CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 311.718;
      when : "!CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 830.854;
      when : "!CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 262.274;
      when : "!CLK&EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 745.887;
      when : "CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 437.708;
      when : "CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 799.694;
      when : "CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 353.399;
      when : "CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 836.918;
      when : "CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 397.943;
      when : "CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 787.474;
      when : "CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 348.497;
      when : "CLK&EN&D&Q";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      next_state : "(D&!EN)|(IQ&EN)";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00991201;
      rise_capacitance : 0.00991227;
      fall_capacitance : 0.00991174;
      internal_power () {
        when : "!EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00801342");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00801342");
        }
      }
      internal_power () {
        when : "!EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00749621");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00749621");
        }
      }
      internal_power () {
        when : "EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("2.3496e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("2.3496e-06");
        }
      }
      internal_power () {
        when : "EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("1.1616e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.1616e-06");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0121264;
      rise_capacitance : 0.0127048;
      fall_capacitance : 0.0115479;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("-0.0837402");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("1.32031");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.262646");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("-0.521289");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0025859;
      rise_capacitance : 0.00257895;
      fall_capacitance : 0.00259284;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.2854");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.273096");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.0626953");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.00620117");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (ivrclk_delay_sine_x_load) {
          values ("0.353525, 0.366811, 0.379536, 0.400906, 0.438969");
        }
        rise_transition (ivrclk_delay_sine_x_load) {
          values ("0.0376685, 0.0527831, 0.0705082, 0.105635, 0.178029");
        }
        cell_fall (ivrclk_delay_sine_x_load) {
          values ("0.287289, 0.300492, 0.312813, 0.332649, 0.366256");
        }
        fall_transition (ivrclk_delay_sine_x_load) {
          values ("0.038256, 0.0512972, 0.0653538, 0.0926081, 0.148372");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ivrclk_power_sine_x_load) {
          values ("0.0604345, 0.0638602, 0.0682364, 0.0770239, 0.0945533");
        }
        fall_power (ivrclk_power_sine_x_load) {
          values ("0.0441892, 0.0406246, 0.0362854, 0.0276505, 0.0103457");
        }
      }
    }
  }
}
