/*
 * ivrclk_hold_1 at ss (ivrclk_hold_1_slow_1p08V_125C): written by ivrclk.liberty from our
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
 * are held at the arc's state.  Settled (tolerance 0.5% of VDD): the output at its rail before the ramp back
 * and at the end, and there every internal net of the cell (the hand CDL's nets, probed inside the
 * instance) whose DC level in that input state is at a rail: within the tolerance of that level, or
 * (charge on a node no device drives) moving by no more than it over the last half of the wait; a net
 * whose DC level lies between the rails (a leakage balance) is not waited for.  The output alone is
 * not enough: it reaches its rail while long-channel stages behind it still move.  Else the wait
 * after each ramp doubles, from 0.5 ns.  The output crosses VDD/2 exactly twice.
 * .tran maximum step: the output's measured 10-90% edge / 60, the input ramp's / 4, at most
 * 12 ps, at least 0.25 ps; a run whose output edge was faster than its step allowed
 * is run again at the step it needs (hold_1 at ss against a 0.25 ps step: delays within 0.022%,
 * transitions within 0.053%, supply energies within 0.035%).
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
library (ivrclk_hold_1_slow_1p08V_125C) {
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
      capacitance : 0.00145549;
      rise_capacitance : 0.00145793;
      fall_capacitance : 0.00145306;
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
          "0.693199, 0.732725, 0.769258, 0.846113, 1.04102, 1.54681, 2.06937", \
          "0.729023, 0.768548, 0.805116, 0.881996, 1.0769, 1.58263, 2.1052", \
          "0.759556, 0.79908, 0.835647, 0.91255, 1.10754, 1.61326, 2.13583", \
          "0.808948, 0.848476, 0.88504, 0.961936, 1.15697, 1.66273, 2.1853", \
          "0.881597, 0.921136, 0.957697, 1.0346, 1.22964, 1.7354, 2.25796", \
          "0.982732, 1.0222, 1.05875, 1.13565, 1.33073, 1.83648, 2.35905", \
          "1.11832, 1.15783, 1.19443, 1.27137, 1.46639, 1.97224, 2.49482" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.1207, 0.161288, 0.206356, 0.321372, 0.680029, 1.71196, 2.80141", \
          "0.120706, 0.16132, 0.206403, 0.321438, 0.680094, 1.71183, 2.80133", \
          "0.120701, 0.1613, 0.206406, 0.321404, 0.6801, 1.71188, 2.80132", \
          "0.120693, 0.161306, 0.206404, 0.321418, 0.680108, 1.71195, 2.80136", \
          "0.120716, 0.161343, 0.206386, 0.321454, 0.680124, 1.71198, 2.80139", \
          "0.120785, 0.16131, 0.206393, 0.32141, 0.680109, 1.712, 2.8014", \
          "0.120997, 0.161544, 0.206586, 0.321418, 0.679828, 1.71193, 2.80139" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.732608, 0.775911, 0.815487, 0.895344, 1.0804, 1.52093, 1.96693", \
          "0.768314, 0.811603, 0.851194, 0.931091, 1.11619, 1.55668, 2.00266", \
          "0.802135, 0.845451, 0.885044, 0.964937, 1.15008, 1.59059, 2.03659", \
          "0.863083, 0.906393, 0.946006, 1.02592, 1.21109, 1.65163, 2.09762", \
          "0.955463, 0.998839, 1.03845, 1.11839, 1.30356, 1.74411, 2.1901", \
          "1.08531, 1.12861, 1.16819, 1.248, 1.43322, 1.87376, 2.31976", \
          "1.26492, 1.30808, 1.34769, 1.42765, 1.61284, 2.05327, 2.49928" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.149441, 0.187537, 0.227335, 0.32194, 0.597205, 1.37906, 2.21224", \
          "0.149434, 0.187563, 0.227376, 0.322021, 0.597374, 1.37902, 2.21215", \
          "0.149439, 0.187551, 0.227376, 0.321997, 0.597312, 1.37896, 2.21215", \
          "0.149443, 0.187561, 0.227375, 0.321964, 0.59736, 1.37911, 2.21227", \
          "0.149454, 0.187574, 0.227357, 0.321999, 0.597412, 1.37911, 2.21228", \
          "0.149474, 0.187567, 0.22732, 0.322049, 0.597454, 1.37918, 2.21228", \
          "0.149576, 0.187574, 0.227343, 0.321964, 0.597146, 1.37904, 2.21223" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.00964131, 0.0119685, 0.0149193, 0.0228206, 0.0471053, 0.114384, 0.184385", \
          "0.0094831, 0.0118101, 0.0147618, 0.0226671, 0.0469479, 0.114214, 0.184214", \
          "0.00941281, 0.01174, 0.0146919, 0.0225987, 0.0468956, 0.114166, 0.184167", \
          "0.00936844, 0.0116956, 0.0146474, 0.0225539, 0.046846, 0.114127, 0.184128", \
          "0.00940656, 0.0117342, 0.014686, 0.0225922, 0.0468843, 0.114163, 0.184165", \
          "0.00963847, 0.0119636, 0.0149148, 0.0228208, 0.0471119, 0.11439, 0.184393", \
          "0.0102842, 0.0126091, 0.0155598, 0.0234642, 0.0477536, 0.115036, 0.185039" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0109652, 0.00853839, 0.00563038, -0.00209434, -0.0260882, -0.0931854, -0.163151", \
          "0.0107984, 0.00837152, 0.00546372, -0.00226468, -0.0262589, -0.0933547, -0.16332", \
          "0.0107384, 0.00831189, 0.0054041, -0.00232419, -0.0263173, -0.093416, -0.163381", \
          "0.010694, 0.00826738, 0.00536001, -0.00236787, -0.026358, -0.0934559, -0.163421", \
          "0.0107173, 0.00829164, 0.00538462, -0.00234357, -0.0263353, -0.0934319, -0.163397", \
          "0.0109184, 0.00849056, 0.00558197, -0.00214775, -0.0261399, -0.0932359, -0.1632", \
          "0.0115058, 0.00907518, 0.0061668, -0.0015628, -0.0255571, -0.0926509, -0.162615" \
          );
        }
      }
    }
  }
}
