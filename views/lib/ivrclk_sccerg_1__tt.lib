/*
 * ivrclk_sccerg_1 at tt (ivrclk_typ_1p20V_25C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/char.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_sccerg_1/pex/ivrclk_sccerg_1.pex.spice (extracted, sha256 6328c156551d0b87).  Area: views/lef/ivrclk_sccerg_1.lef SIZE 20.64 BY 3.78.
 * Corner: mos_tt, VDD 1.2 V, 25 C.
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
library (ivrclk_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 293.851;
    leakage_power () {
      value : 431.085;
      when : "!CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 339.065;
      when : "!CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 388.058;
      when : "!CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 300.823;
      when : "!CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 341.104;
      when : "!CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 247.307;
      when : "!CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 306.714;
      when : "!CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 212.913;
      when : "!CLK&EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 304.054;
      when : "CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 245.528;
      when : "CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 309.649;
      when : "CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 203.643;
      when : "CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 324.61;
      when : "CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 245.614;
      when : "CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 290.22;
      when : "CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 211.225;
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
      capacitance : 0.00926788;
      rise_capacitance : 0.00926783;
      fall_capacitance : 0.00926792;
      internal_power () {
        when : "!EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00584653");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00584653");
        }
      }
      internal_power () {
        when : "!EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00550292");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00550292");
        }
      }
      internal_power () {
        when : "EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("1.38e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.38e-06");
        }
      }
      internal_power () {
        when : "EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("1.266e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.266e-06");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0113124;
      rise_capacitance : 0.0121846;
      fall_capacitance : 0.0104402;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("-0.0692383");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("1.69766");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.281689");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("-0.681885");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246328;
      rise_capacitance : 0.00245532;
      fall_capacitance : 0.00247123;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.298584");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.27749");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.151563");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.0385742");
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
          values ("0.577142, 0.596493, 0.615143, 0.647199, 0.705606");
        }
        rise_transition (ivrclk_delay_sine_x_load) {
          values ("0.0547783, 0.0766498, 0.103453, 0.157918, 0.270534");
        }
        cell_fall (ivrclk_delay_sine_x_load) {
          values ("0.469063, 0.488536, 0.506722, 0.536084, 0.58599");
        }
        fall_transition (ivrclk_delay_sine_x_load) {
          values ("0.0556472, 0.074002, 0.0942511, 0.133485, 0.213587");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ivrclk_power_sine_x_load) {
          values ("0.0442511, 0.0471701, 0.0508314, 0.05813, 0.0726413");
        }
        fall_power (ivrclk_power_sine_x_load) {
          values ("0.0316823, 0.0288378, 0.0253037, 0.0182103, 0.00393027");
        }
      }
    }
  }
}
