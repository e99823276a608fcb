/*
 * ivrclk_hold_2 at ff (ivrclk_fast_1p32V_m40C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/comb.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_hold_2/pex/ivrclk_hold_2.pex.spice (extracted, sha256 50f911ff0c67de8a).  Area: views/lef/ivrclk_hold_2.lef SIZE 7.2 BY 3.78.
 * Corner: mos_ff, VDD 1.32 V, -40 C.  Function: X = A.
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
    cell_leakage_power : 882.547;
    leakage_power () {
      value : 1016.35;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 748.748;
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
      capacitance : 0.00166933;
      rise_capacitance : 0.00168116;
      fall_capacitance : 0.0016575;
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
          "0.285401, 0.29446, 0.3036, 0.322875, 0.368278, 0.475637, 0.583481", \
          "0.315768, 0.324837, 0.333978, 0.353278, 0.398706, 0.506053, 0.613884", \
          "0.338082, 0.34715, 0.356292, 0.375595, 0.421117, 0.528589, 0.63636", \
          "0.3709, 0.379965, 0.389108, 0.408403, 0.453923, 0.561665, 0.669576", \
          "0.416064, 0.425143, 0.4343, 0.453607, 0.499111, 0.606873, 0.714763", \
          "0.475373, 0.484454, 0.493614, 0.512953, 0.558488, 0.6662, 0.774169", \
          "0.547017, 0.556128, 0.565322, 0.584697, 0.630282, 0.737939, 0.845916" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0444316, 0.0534529, 0.0639618, 0.0896622, 0.165544, 0.38178, 0.611942", \
          "0.0445371, 0.0535885, 0.0641328, 0.0898449, 0.165733, 0.381835, 0.61194", \
          "0.0445395, 0.0536066, 0.0641306, 0.08985, 0.16581, 0.382009, 0.611973", \
          "0.0445968, 0.0536389, 0.0641014, 0.0898992, 0.165966, 0.382351, 0.612142", \
          "0.04465, 0.0536152, 0.06412, 0.0899224, 0.165984, 0.382094, 0.612158", \
          "0.0448628, 0.0538955, 0.0643015, 0.090126, 0.166023, 0.382452, 0.612329", \
          "0.0453113, 0.0543543, 0.0648299, 0.0905207, 0.166467, 0.382612, 0.612302" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.308441, 0.318921, 0.329641, 0.352453, 0.403084, 0.5079, 0.605052", \
          "0.341349, 0.351656, 0.362374, 0.385199, 0.435858, 0.540669, 0.637802", \
          "0.369705, 0.380015, 0.390734, 0.413557, 0.464271, 0.569118, 0.666266", \
          "0.413749, 0.424062, 0.43478, 0.457593, 0.508298, 0.613441, 0.710746", \
          "0.475555, 0.485872, 0.496579, 0.519378, 0.570114, 0.675241, 0.772471", \
          "0.561786, 0.572101, 0.582812, 0.605652, 0.656348, 0.761406, 0.85861", \
          "0.682478, 0.692799, 0.703537, 0.726393, 0.77709, 0.882152, 0.979371" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0665609, 0.0749388, 0.0850291, 0.109483, 0.174908, 0.34648, 0.527119", \
          "0.0666241, 0.0749686, 0.0851138, 0.10963, 0.175139, 0.346489, 0.527067", \
          "0.0666386, 0.075002, 0.0851181, 0.109632, 0.175282, 0.346809, 0.527259", \
          "0.0666005, 0.075033, 0.0851225, 0.109648, 0.175303, 0.346912, 0.527574", \
          "0.0666859, 0.0750061, 0.0851453, 0.10967, 0.175285, 0.347166, 0.527543", \
          "0.0668362, 0.0752187, 0.0853181, 0.10982, 0.175399, 0.347084, 0.527441", \
          "0.0672891, 0.0756747, 0.085765, 0.110202, 0.175791, 0.34727, 0.527686" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0304511, 0.033374, 0.0374749, 0.0490405, 0.0852645, 0.185831, 0.290402", \
          "0.0301215, 0.0329815, 0.0370808, 0.0486466, 0.0848684, 0.185431, 0.290002", \
          "0.0300947, 0.0329551, 0.0370545, 0.0486216, 0.0848577, 0.185427, 0.289996", \
          "0.0304279, 0.0332869, 0.0373856, 0.0489509, 0.0851835, 0.185756, 0.290428", \
          "0.0315917, 0.0344482, 0.0385461, 0.0501107, 0.0863249, 0.186916, 0.291464", \
          "0.0345365, 0.0373856, 0.041477, 0.0530335, 0.0892465, 0.189858, 0.2944", \
          "0.0411722, 0.0440045, 0.0480831, 0.0596223, 0.0958159, 0.196398, 0.301017" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0339649, 0.0297253, 0.024516, 0.0120612, -0.0240576, -0.124145, -0.2286", \
          "0.0342239, 0.0294594, 0.0242209, 0.0117603, -0.0243704, -0.124462, -0.228918", \
          "0.0342642, 0.0294925, 0.0242458, 0.0117873, -0.0243415, -0.124431, -0.228886", \
          "0.0346327, 0.0298585, 0.0246092, 0.0121421, -0.0239742, -0.124018, -0.22852", \
          "0.035819, 0.0310422, 0.0257909, 0.0133196, -0.0228071, -0.122887, -0.227345", \
          "0.0387635, 0.0339829, 0.0287276, 0.0162504, -0.0198894, -0.119971, -0.224408", \
          "0.0454089, 0.0406175, 0.0353511, 0.0228508, -0.0133234, -0.113421, -0.217846" \
          );
        }
      }
    }
  }
}
