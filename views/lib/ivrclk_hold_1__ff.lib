/*
 * ivrclk_hold_1 at ff (ivrclk_hold_1_fast_1p32V_m40C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/comb.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_hold_1/pex/ivrclk_hold_1.pex.spice (extracted, sha256 09f1bab361133a9d).  Area: views/lef/ivrclk_hold_1.lef SIZE 6.24 BY 3.78.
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
library (ivrclk_hold_1_fast_1p32V_m40C) {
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
  cell (ivrclk_hold_1) {
    area : 23.5872;
    cell_leakage_power : 464.471;
    leakage_power () {
      value : 507.761;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 421.181;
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
      capacitance : 0.00169639;
      rise_capacitance : 0.00172043;
      fall_capacitance : 0.00167234;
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
          "0.282811, 0.297995, 0.312424, 0.343173, 0.422284, 0.628752, 0.842268", \
          "0.308291, 0.32347, 0.337901, 0.368655, 0.447816, 0.654487, 0.868091", \
          "0.323889, 0.339082, 0.353517, 0.384275, 0.463431, 0.670121, 0.883728", \
          "0.345895, 0.361069, 0.375545, 0.406306, 0.485454, 0.692142, 0.90575", \
          "0.375736, 0.390974, 0.405372, 0.436108, 0.515256, 0.721966, 0.935579", \
          "0.413974, 0.429196, 0.443636, 0.474421, 0.553585, 0.76031, 0.973911", \
          "0.457587, 0.472795, 0.487278, 0.518077, 0.597271, 0.804039, 1.01764" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0470173, 0.0637643, 0.0825718, 0.130903, 0.28323, 0.721705, 1.18418", \
          "0.0470233, 0.0637715, 0.0825876, 0.130921, 0.28327, 0.721575, 1.18405", \
          "0.0470324, 0.0637754, 0.0825898, 0.130936, 0.283256, 0.721629, 1.18406", \
          "0.0470689, 0.0638183, 0.0826245, 0.130943, 0.283268, 0.721721, 1.18405", \
          "0.0470887, 0.0638255, 0.0825993, 0.130858, 0.283224, 0.721665, 1.18414", \
          "0.0472464, 0.0639673, 0.082752, 0.130959, 0.283216, 0.721638, 1.18409", \
          "0.0476139, 0.0643208, 0.0830892, 0.131253, 0.283377, 0.721806, 1.18414" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.29792, 0.315166, 0.331776, 0.365781, 0.443644, 0.623972, 0.804332", \
          "0.328281, 0.34554, 0.362157, 0.396171, 0.474066, 0.654555, 0.834968", \
          "0.349747, 0.366998, 0.383628, 0.41769, 0.495588, 0.676117, 0.856566", \
          "0.380782, 0.398012, 0.41464, 0.448675, 0.526562, 0.707151, 0.887584", \
          "0.425467, 0.442654, 0.459245, 0.493315, 0.571177, 0.751794, 0.932231", \
          "0.490543, 0.507724, 0.52432, 0.558357, 0.63626, 0.816822, 0.997251", \
          "0.585212, 0.602336, 0.618967, 0.653009, 0.73088, 0.911471, 1.09189" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0642801, 0.0802505, 0.097949, 0.139673, 0.258539, 0.591816, 0.946696", \
          "0.0642813, 0.0802599, 0.0979504, 0.13968, 0.258578, 0.591899, 0.946553", \
          "0.0642826, 0.0802575, 0.0979583, 0.139699, 0.258584, 0.591892, 0.946705", \
          "0.0642935, 0.0802688, 0.097979, 0.139696, 0.258607, 0.591925, 0.946648", \
          "0.064297, 0.0802455, 0.097952, 0.139716, 0.258597, 0.591956, 0.946681", \
          "0.0643644, 0.0803155, 0.0980172, 0.139727, 0.258499, 0.591904, 0.94657", \
          "0.0645803, 0.0805136, 0.0982119, 0.139902, 0.258605, 0.59197, 0.946643" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0157564, 0.0189717, 0.0232873, 0.0350211, 0.0712651, 0.171721, 0.276278", \
          "0.0155116, 0.018727, 0.0230425, 0.0347773, 0.0710249, 0.171558, 0.276123", \
          "0.0156363, 0.018852, 0.0231674, 0.0349024, 0.0711489, 0.171629, 0.27621", \
          "0.0161363, 0.019352, 0.0236683, 0.0354021, 0.0716483, 0.172149, 0.276724", \
          "0.0174736, 0.0206883, 0.024999, 0.0367282, 0.0729757, 0.173471, 0.278046", \
          "0.0205548, 0.0237637, 0.0280742, 0.0398012, 0.0760423, 0.176538, 0.281113", \
          "0.027205, 0.0304027, 0.0347093, 0.0464283, 0.0826638, 0.183165, 0.287736" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.018489, 0.0142796, 0.00966412, -0.00206236, -0.0379914, -0.13825, -0.24277", \
          "0.0183211, 0.014113, 0.00949839, -0.00222862, -0.038157, -0.138411, -0.242944", \
          "0.018477, 0.0142676, 0.0096533, -0.00207016, -0.0380015, -0.138265, -0.242744", \
          "0.0190014, 0.0147923, 0.0101772, -0.0015493, -0.0374775, -0.137724, -0.242259", \
          "0.020331, 0.0161187, 0.0115017, -0.000225369, -0.0361541, -0.136406, -0.240927", \
          "0.0233731, 0.0191588, 0.0145403, 0.00280823, -0.0331256, -0.133376, -0.237893", \
          "0.0299698, 0.0257488, 0.0211274, 0.00938719, -0.026555, -0.1268, -0.231318" \
          );
        }
      }
    }
  }
}
