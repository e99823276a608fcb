/*
 * ivrclk_hold_2 at ss (ivrclk_slow_1p08V_125C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/comb.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_hold_2/pex/ivrclk_hold_2.pex.spice (extracted, sha256 50f911ff0c67de8a).  Area: views/lef/ivrclk_hold_2.lef SIZE 7.2 BY 3.78.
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
  cell (ivrclk_hold_2) {
    area : 27.216;
    cell_leakage_power : 1780.54;
    leakage_power () {
      value : 1921.71;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1639.37;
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
      capacitance : 0.00146947;
      rise_capacitance : 0.00146923;
      fall_capacitance : 0.0014697;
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
          "0.667998, 0.692423, 0.716039, 0.764663, 0.877217, 1.14026, 1.40379", \
          "0.705019, 0.729443, 0.753061, 0.801684, 0.91423, 1.17727, 1.4408", \
          "0.738469, 0.762903, 0.78652, 0.835163, 0.947697, 1.21069, 1.4742", \
          "0.800101, 0.824546, 0.84817, 0.896849, 1.00957, 1.27245, 1.53596", \
          "0.897132, 0.921581, 0.945207, 0.993889, 1.10661, 1.36957, 1.63304", \
          "1.0375, 1.06194, 1.08558, 1.13429, 1.24702, 1.50997, 1.77344", \
          "1.23076, 1.25523, 1.2789, 1.32764, 1.44038, 1.70324, 1.96683" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.111625, 0.134542, 0.159867, 0.221222, 0.400418, 0.90733, 1.44688", \
          "0.111771, 0.134863, 0.16005, 0.221347, 0.400504, 0.907355, 1.44688", \
          "0.111911, 0.134783, 0.160293, 0.221512, 0.400613, 0.90734, 1.44685", \
          "0.111854, 0.134835, 0.16022, 0.221423, 0.400998, 0.90736, 1.44672", \
          "0.111837, 0.134909, 0.160297, 0.221744, 0.401143, 0.907456, 1.44683", \
          "0.112062, 0.135068, 0.160425, 0.221713, 0.400989, 0.907498, 1.44687", \
          "0.112401, 0.135498, 0.160835, 0.222056, 0.401503, 0.907295, 1.44684" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.716858, 0.745282, 0.771409, 0.824374, 0.940079, 1.185, 1.41739", \
          "0.754932, 0.7817, 0.807813, 0.860777, 0.976485, 1.2214, 1.45379", \
          "0.78992, 0.816695, 0.842803, 0.895764, 1.01148, 1.2564, 1.48877", \
          "0.85899, 0.885757, 0.911876, 0.964866, 1.08066, 1.32557, 1.55796", \
          "0.979821, 1.0066, 1.03271, 1.08569, 1.20154, 1.44645, 1.67883", \
          "1.15715, 1.18394, 1.21007, 1.26306, 1.37891, 1.6238, 1.85619", \
          "1.40214, 1.42893, 1.455, 1.50799, 1.62383, 1.86873, 2.10111" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.144456, 0.166197, 0.189674, 0.243667, 0.389579, 0.781042, 1.19646", \
          "0.14467, 0.166461, 0.189852, 0.243839, 0.389652, 0.781077, 1.19648", \
          "0.144587, 0.166407, 0.1899, 0.244124, 0.389808, 0.781176, 1.19649", \
          "0.144665, 0.166391, 0.190027, 0.244152, 0.390162, 0.781377, 1.19652", \
          "0.144693, 0.166411, 0.18992, 0.244119, 0.390452, 0.781437, 1.19667", \
          "0.144798, 0.166575, 0.190093, 0.244036, 0.390491, 0.781419, 1.19665", \
          "0.145001, 0.166788, 0.190334, 0.244451, 0.390657, 0.781603, 1.19678" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0180799, 0.0205246, 0.0234538, 0.03137, 0.055761, 0.123187, 0.193228", \
          "0.0181265, 0.0203823, 0.0233103, 0.0312262, 0.0556167, 0.123043, 0.193083", \
          "0.0180122, 0.0202679, 0.0231951, 0.0311068, 0.0554954, 0.122921, 0.192961", \
          "0.0178767, 0.0201341, 0.0230625, 0.0309796, 0.0553848, 0.122807, 0.192848", \
          "0.017811, 0.0200676, 0.0229956, 0.0309118, 0.0553021, 0.122728, 0.192771", \
          "0.0179428, 0.0201979, 0.0231248, 0.0310383, 0.0554146, 0.122842, 0.192885", \
          "0.0185051, 0.0207586, 0.0236844, 0.0315972, 0.0559819, 0.123402, 0.193448" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0188796, 0.0169218, 0.0139328, 0.00615132, -0.0177238, -0.0846244, -0.154531", \
          "0.019371, 0.0167857, 0.0137841, 0.00600222, -0.0178733, -0.0847737, -0.15468", \
          "0.0192914, 0.0167022, 0.0136989, 0.0059161, -0.0179606, -0.0848625, -0.154768", \
          "0.0191786, 0.016587, 0.013583, 0.0058007, -0.018079, -0.084983, -0.154891", \
          "0.0191068, 0.0165144, 0.0135092, 0.00572543, -0.018153, -0.0850518, -0.154958", \
          "0.0192204, 0.0166267, 0.0136213, 0.00583571, -0.0180453, -0.0849469, -0.154854", \
          "0.0197631, 0.0171677, 0.0141602, 0.00637123, -0.0175162, -0.0844195, -0.154321" \
          );
        }
      }
    }
  }
}
