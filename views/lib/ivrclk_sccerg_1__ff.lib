/*
 * ivrclk_sccerg_1 at ff (ivrclk_sccerg_1_fast_1p32V_m40C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/char.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_sccerg_1/pex/ivrclk_sccerg_1.pex.spice (extracted, sha256 e7013534e7b5e3c6).  Area: views/lef/ivrclk_sccerg_1.lef SIZE 21.12 BY 3.78.
 * Corner: mos_ff, VDD 1.32 V, -40 C.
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
 * early view ivrclk_sccerg_1__ff_early.lib bounds it from below for hold (min) analysis.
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
library (ivrclk_sccerg_1_fast_1p32V_m40C) {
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
    cell_leakage_power : 604.173;
    leakage_power () {
      value : 1003.53;
      when : "!CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 433.036;
      when : "!CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 828.026;
      when : "!CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 388.678;
      when : "!CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 847.158;
      when : "!CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 278.578;
      when : "!CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 847.554;
      when : "!CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 278.976;
      when : "!CLK&EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 748.907;
      when : "CLK&!EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 440.725;
      when : "CLK&!EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 839.966;
      when : "CLK&!EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 393.675;
      when : "CLK&!EN&D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 803.78;
      when : "CLK&EN&!D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 364.804;
      when : "CLK&EN&!D&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 804.176;
      when : "CLK&EN&D&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 365.2;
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
      capacitance : 0.00988328;
      rise_capacitance : 0.00988352;
      fall_capacitance : 0.00988303;
      min_period : 5;
      min_pulse_width_high : 2.5;
      min_pulse_width_low : 2.5;
      internal_power () {
        when : "!EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0079987");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0079987");
        }
      }
      internal_power () {
        when : "!EN&!D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00774352");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00774352");
        }
      }
      internal_power () {
        when : "!EN&D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00774352");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00774352");
        }
      }
      internal_power () {
        when : "!EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.00748834");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.00748834");
        }
      }
      internal_power () {
        when : "EN&!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("2.9502e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("2.9502e-06");
        }
      }
      internal_power () {
        when : "EN&!D&Q";
        rise_power (ivrclk_power_sine) {
          values ("1.8942e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.8942e-06");
        }
      }
      internal_power () {
        when : "EN&D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("2.9502e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("2.9502e-06");
        }
      }
      internal_power () {
        when : "EN&D&Q";
        rise_power (ivrclk_power_sine) {
          values ("1.8942e-06");
        }
        fall_power (ivrclk_power_sine) {
          values ("1.8942e-06");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0135525;
      rise_capacitance : 0.0140819;
      fall_capacitance : 0.0130231;
      internal_power () {
        when : "!D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0252898");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0252898");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.029293");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.029293");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0136315");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0136315");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.011891");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.011891");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("-0.0634697, -0.0440792, 0.0310449, -0.0477051");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.949183, 0.944239, 0.959688, 1.29219");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.173258, 0.158608, 0.106406, 0.263281");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("-0.84692, -0.841273, -0.856094, -1.18359");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00258773;
      rise_capacitance : 0.00258913;
      fall_capacitance : 0.00258634;
      internal_power () {
        when : "!EN&!Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0197874");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0197874");
        }
      }
      internal_power () {
        when : "!EN&Q";
        rise_power (ivrclk_power_sine) {
          values ("0.0177046");
        }
        fall_power (ivrclk_power_sine) {
          values ("0.0177046");
        }
      }
      internal_power () {
        when : "EN&!Q";
        rise_power (ivrclk_power_sine) {
          values ("7.9629e-08");
        }
        fall_power (ivrclk_power_sine) {
          values ("7.9629e-08");
        }
      }
      internal_power () {
        when : "EN&Q";
        rise_power (ivrclk_power_sine) {
          values ("-9.98811e-07");
        }
        fall_power (ivrclk_power_sine) {
          values ("-9.98811e-07");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.0942975, 0.100808, 0.142891, 0.269141");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.130548, 0.135194, 0.172363, 0.319238");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ivrclk_constraint_sine) {
          values ("0.159582, 0.153213, 0.122256, 0.0747559");
        }
        fall_constraint (ivrclk_constraint_sine) {
          values ("0.142004, 0.13768, 0.0980957, -0.0331543");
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
          values ("0.356401, 0.369686, 0.382404, 0.403769, 0.441829");
        }
        rise_transition (ivrclk_delay_sine_x_load) {
          values ("0.0376231, 0.0528064, 0.0704467, 0.10576, 0.17803");
        }
        cell_fall (ivrclk_delay_sine_x_load) {
          values ("0.28758, 0.300784, 0.313114, 0.332953, 0.366565");
        }
        fall_transition (ivrclk_delay_sine_x_load) {
          values ("0.0382607, 0.0512868, 0.0653343, 0.0926602, 0.148395");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ivrclk_power_sine_x_load) {
          values ("0.040017, 0.0434428, 0.047819, 0.0566063, 0.0741351");
        }
        fall_power (ivrclk_power_sine_x_load) {
          values ("0.0259019, 0.0223371, 0.0179978, 0.00936266, -0.00794228");
        }
      }
    }
  }
}
