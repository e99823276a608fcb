/*
 * ivrclk_sccerg_1 at ss (ivrclk_slow_1p08V_125C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/char.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_sccerg_1/pex/ivrclk_sccerg_1.pex.spice (extracted, sha256 6328c156551d0b87).  Area: views/lef/ivrclk_sccerg_1.lef SIZE 20.64 BY 3.78.
 * Corner: mos_ss, VDD 1.08 V, 125 C.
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
library (ivrclk_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 1296.6;
    leakage_power () {
      value : 1573.09;
      when : "!CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1651.83;
      when : "!CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1733.54;
      when : "!CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1656.47;
      when : "!CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.31;
      when : "!CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1222.95;
      when : "!CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1107.74;
      when : "!CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1098.38;
      when : "!CLK&EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1186.54;
      when : "CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1171.28;
      when : "CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1353.44;
      when : "CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1172.9;
      when : "CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1213.2;
      when : "CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1203.9;
      when : "CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1088.63;
      when : "CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1079.33;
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
      capacitance : 0.00860932;
      rise_capacitance : 0.00860916;
      fall_capacitance : 0.00860947;
      internal_power () {
        when : "!EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00410889");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00410889");
        }
      }
      internal_power () {
        when : "!EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00399396");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00399396");
        }
      }
      internal_power () {
        when : "EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("5.9076e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("5.9076e-06");
        }
      }
      internal_power () {
        when : "EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("5.7672e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("5.7672e-06");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0107389;
      rise_capacitance : 0.0117467;
      fall_capacitance : 0.0097312;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("-0.154932");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("2.30781");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.354053");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("-1.05894");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00235316;
      rise_capacitance : 0.00234389;
      fall_capacitance : 0.00236243;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.42207");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.361426");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.293115");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("-0.050293");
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
          values ("0.918675, 0.948405, 0.977286, 1.02716, 1.11802");
        }
        rise_transition (ivrclk_delay_sine_x_load) {
          values ("0.0858076, 0.119248, 0.160258, 0.243341, 0.415695");
        }
        cell_fall (ivrclk_delay_sine_x_load) {
          values ("0.787335, 0.820836, 0.851824, 0.90127, 0.984528");
        }
        fall_transition (ivrclk_delay_sine_x_load) {
          values ("0.101559, 0.13116, 0.1635, 0.226135, 0.354631");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ivrclk_power_sine_x_load) {
          values ("0.0327147, 0.0351009, 0.0380757, 0.0439921, 0.0557468");
        }
        fall_power (ivrclk_power_sine_x_load) {
          values ("0.0241983, 0.0219123, 0.0190567, 0.0133144, 0.00174621");
        }
      }
    }
  }
}
