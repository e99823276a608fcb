/*
 * ivrclk_sccerg_1 at tt (ivrclk_sccerg_1_typ_1p20V_25C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/char.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_sccerg_1/pex/ivrclk_sccerg_1.pex.spice (extracted, sha256 e7013534e7b5e3c6).  Area: views/lef/ivrclk_sccerg_1.lef SIZE 21.12 BY 3.78.
 * Corner: mos_tt, VDD 1.2 V, 25 C.
 * Clock: resonant sine SIN(vdd/2 vdd/2 2e+08 0 0 -90); edge = its rising 50% crossing.
 * Timing: these tables describe the stated sine only (200 MHz, one clock-transition point). Function
 * and gating are signed off for sines of 100-200 MHz with a peak-to-peak of 0.9-1.1 x VDD about VDD/2
 * at tt, ss, ff (spec.yaml operating_range); CLK min_period is the range's fastest. At the range's
 * slowest sine (100 MHz) these tables are optimistic: clk->Q exceeds them by up to 20% at tt, 10% at
 * ss, the largest over Q held since the DC point, Q toggled once and Q held 32 edges with the clock
 * running, 5 fF, D at the trough (shared/cases/c-05 and c-06, tests/cases/timing; longer holds not
 * measured; spec.yaml timing_views), and setup and hold differ too (not characterized there): do not
 * time a slower sine with them.
 * Transition index: the sine's 10-90% edge, 1.47584 ns (asin(0.8)/(pi f)); slew thresholds
 * 10/90, delay thresholds 50.  D and EN bench ramps are linear; their 10-90% time is the sine's edge,
 * except in the setup/hold tables, whose constrained_pin_transition axis is that ramp's 10-90% time:
 * 0.02, 0.04, 0.2, 1.47584 ns (real data edges, then the sine's own).
 * History (every bench): a DC operating point with Q held by the bench (its storage nets set, not
 * left to the solver), D = Q and EN low unless stated, the clock stopped at its trough; edge 0
 * changes nothing; edge 1 is measured.  The slowest history of this flop: with the clock running,
 * a Q held 1, 9 or 100 cycles gives a slower clk->Q each time and approaches it from below, so the
 * late view's clk->Q tables bound every running history from above (setup, max analysis).  A Q that
 * toggled at the edge before is faster (extracted, ss, Q falling: 709 ps against 823 ps held): the
 * early view ivrclk_sccerg_1__tt_early.lib bounds it from below for hold (min) analysis.
 * Reference arrival of D: 1.25 ns (T/4, the sine's trough) before the edge.  Not
 * half a period before: that is the falling crossing, where clk->Q sits between its two plateaus
 * (data arriving while CLK is high gives a faster clk->Q).  clk->Q tables: D at its reference
 * arrival, the history above.
 * Setup/hold pass, where the edge must capture: Q crosses VDD/2 once between T/4 before and 3T/4
 * after the edge, ends within 10% of VDD of the new level, and clk->Q <= 1.10 x the reference
 * clk->Q = the same direction's clk->Q with D at its reference arrival and the history above at the
 * constraint load (the cell_rise/cell_fall figure at 5 fF), for D and EN arcs alike.  Where Q
 * must stay: Q never leaves its rail by more than 10% of VDD in that window (a glitch fails).
 * Q load 5 fF.  Each figure is the worst of the cases below:
 * D setup: (a) Q holds the old level, D changes x before the edge: the edge must capture; (b) Q
 * holds the new level, D leaves it in a pulse and returns x before the edge: no capture of the pulse.
 * D hold: (a) the value to capture arrives before the edge, D changes back x after it: the capture
 * must stay correct and on time; (b) D = Q held, D changes x after the edge: Q must stay.  A pulse's
 * first change comes at the reference arrival, or earlier so that its ramp ends 5% of a ramp before
 * the ramp back starts (a pulse that never reaches the rail is no data value), never before the
 * clock peak after edge 0.
 * EN rising, for both data values: setup (EN must block the capture) with D arriving early, 3.75 ns
 * (3T/4, the clock peak after edge 0: the fastest capture, the hardest to block); hold (EN must not
 * disturb the capture) with D at its reference arrival (the slowest capture).
 * EN falling, for both data values: gated from the DC point (EN high, D != Q all along: while gated
 * D moves no internal node); EN falls x before the edge (setup: the edge must capture) or x after
 * it (hold: the edge must not).
 * Search: bisection over [-1, 1.25] ns (setup; EN falling [-1, 3] ns) and [-1.25, 2] ns (hold;
 * EN falling [-3, 2] ns): 4 interior probes, required monotonic (fail...fail pass...pass),
 * then 10 halvings (~0.5 ps); the value is the passing end, and every point 10, 40, 160, 320 ps above it
 * must pass too (else it moves above the failing point: the contiguous safe side).  That search is
 * run for every case at the sine's edge.  Each faster data edge, from the slowest down, starts from
 * the points above it (the last value, or the line through the last two): the case that decided the
 * point above is searched in [seed -+ 40 ps], an end that
 * does not hold moving outward by doubling steps, halved to 0.7 ps; points 10 ps above must
 * pass too; the other case is run once at that value and searched likewise only if it fails there.
 * Power convention (one for all tables): energies are VDD supply energy, integral of VDD*i(VDD)
 * over whole clock cycles; the sine source's own energy is in no table.  CLK internal_power
 * (when EN/D/Q, every state): supply energy of one whole cycle without data change, half as
 * rise_power and half as fall_power; in a capture state (EN low, D != Q) the mean of the two
 * no-change states with EN low; gated states do not depend on D.  D and EN internal_power
 * (when EN/Q, D/Q, every state): a pulse that changes nothing, to the other level at the clock peak
 * after an edge and back at the trough before the next (50% crossings), costs its excess supply
 * energy over two no-change cycles (integrated trough to trough over the two cycles around it);
 * the clock's falling half lies inside the pulse, so STA books it under the pulse's state: the
 * pin's rise_power and fall_power are each half of that excess less the change of the CLK
 * fall_power entry.  Q internal_power (related CLK): supply energy of the cycle in which Q
 * switches during steady toggling (edges 0, 1 and 2 each switch Q, edge 2 is measured), minus the
 * mean no-change cycle energy (EN low), minus the D transition of that cycle (D internal_power
 * when !EN and Q at its old level), minus C_L*VDD^2/2.  So CLK pin + D pin + Q arc energy + the
 * tool's switching energy C_L*VDD^2/2 = that cycle's supply energy.  (The clk->Q tables come from
 * the history above instead, the slower one.)
 * Leakage: VDD*I(VDD) at a DC operating point per state (the storage nets forced through switches
 * that a DC sweep then opens, so the latch keeps its state);
 * cell_leakage_power is the mean of the 16 states.
 * Pin capacitance: charge into the pin during its own ramp only / VDD (CLK: during the sine's
 * rising and falling halves, EN low).
 * .tran maximum step 5 ps (clk->Q tables, Q toggle energy), 5 ps and reltol 0.0001 (no-change cycles, pulses, patterns: a gated
 * cycle's few aJ are the difference of two +-3 fJ halves), 5 ps (setup/hold and their
 * reference clk->Q), 10 ps (other benches).
 */
library (ivrclk_sccerg_1_typ_1p20V_25C) {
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
    index_2 ("0.02, 0.04, 0.2, 1.47584");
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
    area : 79.8336;
    cell_leakage_power : 304.271;
    leakage_power () {
      value : 437.248;
      when : "!CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 345.234;
      when : "!CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 409.815;
      when : "!CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 322.579;
      when : "!CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 330.692;
      when : "!CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 236.899;
      when : "!CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 330.879;
      when : "!CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 237.085;
      when : "!CLK&EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 310.218;
      when : "CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 251.691;
      when : "CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 331.408;
      when : "CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 225.399;
      when : "CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 314.197;
      when : "CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 235.209;
      when : "CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 314.383;
      when : "CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 235.393;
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
      capacitance : 0.00923929;
      rise_capacitance : 0.00923933;
      fall_capacitance : 0.00923925;
      min_period : 5;
      min_pulse_width_high : 2.5;
      min_pulse_width_low : 2.5;
      internal_power () {
        when : "!EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00583995");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00583995");
        }
      }
      internal_power () {
        when : "!EN&!D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00566822");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00566822");
        }
      }
      internal_power () {
        when : "!EN&D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00566822");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00566822");
        }
      }
      internal_power () {
        when : "!EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0054965");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0054965");
        }
      }
      internal_power () {
        when : "EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("1.974e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.974e-06");
        }
      }
      internal_power () {
        when : "EN&!D&Q";
        rise_power (ivrclk_power_sine) {
          values ("1.788e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.788e-06");
        }
      }
      internal_power () {
        when : "EN&D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("1.974e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.974e-06");
        }
      }
      internal_power () {
        when : "EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("1.788e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.788e-06");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0128133;
      rise_capacitance : 0.0135268;
      fall_capacitance : 0.0120998;
      internal_power () {
        when : "!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0147981");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0147981");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0134905");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0134905");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00346071");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00346071");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00455728");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00455728");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("-0.140616, -0.123154, -0.028457, -0.00595703");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("1.29642, 1.28986, 1.29734, 1.64609");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.301843, 0.284815, 0.213594, 0.283594");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("-1.17131, -1.16404, -1.1709, -1.51465");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00247243;
      rise_capacitance : 0.00247435;
      fall_capacitance : 0.0024705;
      internal_power () {
        when : "!EN&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0131808");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0131808");
        }
      }
      internal_power () {
        when : "!EN&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0117111");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0117111");
        }
      }
      internal_power () {
        when : "EN&!Q";
        rise_power (ivrclk_power_sine) {
          values ("1.85268e-07");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.85268e-07");
        }
      }
      internal_power () {
        when : "EN&Q";
        rise_power (ivrclk_power_sine) {
          values ("-2.64352e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("-2.64352e-06");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.0182555, 0.0246722, 0.0760059, 0.281006");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.0632498, 0.0674406, 0.110967, 0.328467");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.284207, 0.277465, 0.238525, 0.157275");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.237424, 0.233098, 0.188486, -0.00776367");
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
          values ("0.58125, 0.600601, 0.619246, 0.651298, 0.709694");
        }
        rise_transition (ivrclk_delay_sine_x_load) {
          values ("0.0547924, 0.0767233, 0.103456, 0.157903, 0.270507");
        }
        cell_fall (ivrclk_delay_sine_x_load) {
          values ("0.470054, 0.489543, 0.507732, 0.53711, 0.587031");
        }
        fall_transition (ivrclk_delay_sine_x_load) {
          values ("0.0556157, 0.0740638, 0.0943777, 0.133564, 0.213652");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ivrclk_power_sine_x_load) {
          values ("0.0306485, 0.0335673, 0.0372286, 0.0445269, 0.0590381");
        }
        fall_power (ivrclk_power_sine_x_load) {
          values ("0.0193851, 0.0165403, 0.013006, 0.00591245, -0.00836767");
        }
      }
    }
  }
}
