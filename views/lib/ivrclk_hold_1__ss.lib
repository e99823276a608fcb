/*
 * ivrclk_hold_1 at ss (ivrclk_slow_1p08V_125C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/comb.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_hold_1/pex/ivrclk_hold_1.pex.spice (extracted, sha256 09f1bab361133a9d).  Area: views/lef/ivrclk_hold_1.lef SIZE 6.24 BY 3.78.
 * Corner: mos_ss, VDD 1.08 V, 125 C.  Function: X = A.
 * Arcs: each input -> the output in every state of the other inputs in which the output follows
 * it (that state is the arc's `when`; no `when` when there are no other inputs).
 * Input transition axis (index_1), the 10-90% time of a linear ramp (ns):
 *   0.0186, 0.1288, 0.232, 0.4392, 0.8544, 1.684, 3.3432.
 * The kit's sg13g2_dlygate4sd*_1 tables index 0.0186-2.5074 ns at its 20/80 thresholds, 0.0248-3.3432 ns
 * as the 10-90% time of a linear ramp: ours start below both and end at the last; the points after
 * the first are the kit's as 10-90% times (the same ramps).  Slew thresholds 10/90, delay thresholds 50.
 * Load axis (index_2, pF; the kit's 1 fF to 0.3 pF with 5 and 10 fF added):
 *   0.001, 0.005, 0.01, 0.0234, 0.0648, 0.18, 0.3.
 * max_transition (inputs) and max_capacitance / min_capacitance (output) are the ends of these axes:
 * the range the benches measured.
 * Bench: one transient per table point gives both edges: from a DC operating point the input ramps
 * to its other level, the output settles, the input ramps back, the output settles; the other inputs
 * are held at the arc's state.  Settled: the output within 0.5% of VDD of its rail before the ramp
 * back and at the end (else the wait after each ramp doubles, from 0.5 ns); the output crosses VDD/2
 * exactly twice.  .tran maximum step: the fastest edge of the run (the input ramp's 10-90% time or
 * the output's measured one) / 20, within [0.5, 20] ps; a run whose output edge was faster than its step
 * allowed is run again at the step it needs.
 * Power convention (the flop's, ivrclk_sccerg_1): energies are VDD supply energy, the integral of
 * VDD*i(VDD), over the half of the transient that holds the output edge (from the input ramp's start
 * to the next ramp's start, or to the end), less the DC static current of the state that half ends
 * in times its length (leakage is the leakage tables' own).  The output's internal_power (related to
 * the input, same `when`) rise_power / fall_power = that supply energy of the output rising / falling
 * less C_L*VDD^2/2 (the tool's switching energy).  A rising output draws the load's whole C_L*VDD^2
 * from VDD and a falling one none, so fall_power goes negative once C_L*VDD^2/2 exceeds the internal
 * energy of the fall; a rise plus a fall plus the tool's 2 x C_L*VDD^2/2 = the supply energy of the
 * cycle.  An input's internal_power (when: the other inputs) is the supply energy of its rise / fall
 * in a state in which no output moves, over the slew axis at 1 fF, each ramp followed by 0.5 ns.
 * Pin capacitance: the pin's charge during its own ramp / VDD at the fastest slew and the smallest
 * load (the output has hardly moved by then: the least Miller charge), the mean over the pin's arcs.
 * Leakage: VDD*I(VDD) at the DC operating point of each input state (not the tail of a transient),
 * the output checked at the function's level; cell_leakage_power is the mean over the states.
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
  lu_table_template (ivrclk_delay_slew_x_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1288, 0.232, 0.4392, 0.8544, 1.684, 3.3432");
    index_2 ("0.001, 0.005, 0.01, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (ivrclk_power_slew_x_load) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1288, 0.232, 0.4392, 0.8544, 1.684, 3.3432");
    index_2 ("0.001, 0.005, 0.01, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (ivrclk_hold_1) {
    area : 23.5872;
    cell_leakage_power : 779.888;
    leakage_power () {
      value : 898.171;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 661.604;
      when : "A";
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00145843;
      rise_capacitance : 0.00146081;
      fall_capacitance : 0.00145604;
      max_transition : 3.3432;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ivrclk_delay_slew_x_load) {
          values ( \
          "0.693218, 0.732748, 0.769309, 0.846199, 1.0412, 1.54698, 2.06954", \
          "0.729017, 0.768537, 0.805097, 0.881989, 1.07698, 1.58275, 2.1053", \
          "0.759568, 0.799103, 0.835686, 0.912574, 1.10752, 1.61327, 2.13584", \
          "0.808965, 0.848511, 0.885118, 0.962135, 1.15706, 1.66281, 2.18539", \
          "0.881625, 0.92118, 0.957785, 1.03483, 1.22983, 1.73548, 2.25806", \
          "0.982751, 1.0223, 1.0589, 1.13584, 1.33097, 1.8366, 2.35918", \
          "1.11836, 1.15794, 1.1946, 1.27157, 1.46646, 1.97229, 2.49491" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.120678, 0.161275, 0.206347, 0.321356, 0.680056, 1.712, 2.80143", \
          "0.121001, 0.161551, 0.206485, 0.3214, 0.68008, 1.71199, 2.80139", \
          "0.121, 0.161597, 0.20689, 0.321633, 0.680102, 1.71189, 2.80133", \
          "0.121003, 0.161661, 0.20686, 0.321659, 0.68033, 1.71157, 2.8012", \
          "0.121041, 0.161592, 0.206905, 0.322169, 0.680305, 1.71178, 2.80117", \
          "0.121114, 0.16161, 0.206811, 0.322048, 0.680329, 1.71187, 2.8012", \
          "0.121368, 0.161879, 0.207008, 0.322282, 0.68031, 1.71167, 2.80121" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.729694, 0.775912, 0.815544, 0.895448, 1.08059, 1.52113, 1.96713", \
          "0.768268, 0.811579, 0.851179, 0.931083, 1.11622, 1.55676, 2.00276", \
          "0.802131, 0.845434, 0.885037, 0.964943, 1.15008, 1.59059, 2.03659", \
          "0.863118, 0.906425, 0.946042, 1.02603, 1.21123, 1.65174, 2.09773", \
          "0.955603, 0.998917, 1.03853, 1.11854, 1.30375, 1.74426, 2.19026", \
          "1.08521, 1.12851, 1.16824, 1.2482, 1.43341, 1.87391, 2.3199", \
          "1.26493, 1.30825, 1.34788, 1.42786, 1.61303, 2.05353, 2.49952" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.149419, 0.187526, 0.22732, 0.321924, 0.597241, 1.3791, 2.21226", \
          "0.149561, 0.187761, 0.227502, 0.321968, 0.597304, 1.3791, 2.21223", \
          "0.14964, 0.187783, 0.227839, 0.322202, 0.597405, 1.37892, 2.21217", \
          "0.149658, 0.187872, 0.227743, 0.322233, 0.597652, 1.37901, 2.21203", \
          "0.149682, 0.18787, 0.227835, 0.322765, 0.597724, 1.3791, 2.21205", \
          "0.149648, 0.187781, 0.227686, 0.322873, 0.59792, 1.37928, 2.21217", \
          "0.149814, 0.188008, 0.227885, 0.322775, 0.597973, 1.37923, 2.21215" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.00952424, 0.0119682, 0.0149209, 0.0228274, 0.0471196, 0.114398, 0.184399", \
          "0.0094796, 0.0118064, 0.0147583, 0.0226646, 0.0469568, 0.114236, 0.184237", \
          "0.0094131, 0.0117411, 0.0146977, 0.0226052, 0.0468969, 0.114176, 0.184176", \
          "0.0093685, 0.0116962, 0.0146487, 0.0225574, 0.0468596, 0.114137, 0.184138", \
          "0.00940735, 0.0117349, 0.014687, 0.0225946, 0.046885, 0.114164, 0.184165", \
          "0.00963897, 0.0119647, 0.0149167, 0.0228201, 0.0471097, 0.114388, 0.18439", \
          "0.0102839, 0.0126107, 0.015562, 0.0234677, 0.0477578, 0.115036, 0.18504" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0106236, 0.00853123, 0.00563182, -0.00209629, -0.0260873, -0.0931843, -0.16315", \
          "0.0107922, 0.00836938, 0.00546305, -0.00226471, -0.026256, -0.0933525, -0.163318", \
          "0.0107354, 0.00831003, 0.00540219, -0.00232601, -0.0263179, -0.0934149, -0.16338", \
          "0.0106937, 0.00826806, 0.00536162, -0.00236279, -0.0263583, -0.0934562, -0.163424", \
          "0.0107195, 0.00829311, 0.00538581, -0.0023412, -0.026335, -0.0934325, -0.163399", \
          "0.0109174, 0.00849034, 0.00558422, -0.00214472, -0.0261376, -0.0932355, -0.1632", \
          "0.0115055, 0.00907885, 0.00617101, -0.00155925, -0.0255534, -0.0926494, -0.162614" \
          );
        }
      }
    }
  }
}
