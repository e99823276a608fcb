/*
 * ivrclk_hold_2 at ff (ivrclk_hold_2_fast_1p32V_m40C): written by ivrclk.liberty from our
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
library (ivrclk_hold_2_fast_1p32V_m40C) {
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
      capacitance : 0.00166947;
      rise_capacitance : 0.00168122;
      fall_capacitance : 0.00165772;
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
          "0.285394, 0.294456, 0.303596, 0.322873, 0.36827, 0.475595, 0.58336", \
          "0.315754, 0.324815, 0.333957, 0.353237, 0.398651, 0.506046, 0.613905", \
          "0.338064, 0.347126, 0.356268, 0.375546, 0.420964, 0.528363, 0.636298", \
          "0.370843, 0.379921, 0.389073, 0.408363, 0.453786, 0.561177, 0.669104", \
          "0.416045, 0.425131, 0.434255, 0.453526, 0.49894, 0.606336, 0.714284", \
          "0.475359, 0.484417, 0.493589, 0.512892, 0.558299, 0.665757, 0.773656", \
          "0.54697, 0.556061, 0.565254, 0.584606, 0.630117, 0.737537, 0.845543" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0444281, 0.0534498, 0.0639539, 0.089661, 0.165544, 0.381786, 0.611938", \
          "0.0444317, 0.0534485, 0.0639626, 0.0896807, 0.165565, 0.381836, 0.611835", \
          "0.0444382, 0.0534661, 0.063978, 0.0896879, 0.165588, 0.381816, 0.611988", \
          "0.0444669, 0.0534869, 0.0639943, 0.0897119, 0.165608, 0.381846, 0.611992", \
          "0.0445402, 0.0535417, 0.0640377, 0.0897154, 0.165538, 0.381805, 0.61195", \
          "0.044729, 0.0537262, 0.0642226, 0.0898939, 0.165619, 0.381729, 0.611832", \
          "0.0452109, 0.0541887, 0.0646772, 0.0903261, 0.165966, 0.3819, 0.612097" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.308621, 0.318927, 0.329642, 0.352453, 0.40308, 0.507865, 0.604936", \
          "0.341331, 0.351642, 0.362363, 0.385178, 0.435811, 0.540659, 0.637839", \
          "0.369677, 0.379983, 0.3907, 0.413521, 0.464164, 0.569017, 0.666209", \
          "0.41369, 0.424027, 0.434741, 0.457555, 0.5082, 0.613053, 0.710255", \
          "0.475562, 0.485888, 0.49656, 0.519387, 0.570005, 0.67482, 0.772081", \
          "0.561827, 0.572129, 0.582781, 0.605613, 0.65621, 0.761057, 0.858295", \
          "0.682458, 0.692772, 0.703455, 0.726306, 0.776989, 0.881887, 0.979078" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0665531, 0.0749352, 0.0850262, 0.109488, 0.174914, 0.346489, 0.527128", \
          "0.0665539, 0.0749334, 0.0850332, 0.109495, 0.174935, 0.346496, 0.527174", \
          "0.0665571, 0.07494, 0.0850312, 0.109497, 0.174939, 0.346547, 0.52721", \
          "0.0665592, 0.0749481, 0.0850389, 0.109506, 0.17495, 0.346562, 0.527239", \
          "0.0665975, 0.0749791, 0.085052, 0.109552, 0.174995, 0.346533, 0.52721", \
          "0.0667458, 0.0751168, 0.085184, 0.109644, 0.175029, 0.346542, 0.527207", \
          "0.0672393, 0.0755907, 0.0856324, 0.110046, 0.175376, 0.346718, 0.527258" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0305158, 0.0333754, 0.0374747, 0.0490399, 0.0852645, 0.185831, 0.290365", \
          "0.0301185, 0.032978, 0.0370774, 0.0486431, 0.0848671, 0.185436, 0.289994", \
          "0.0300912, 0.0329506, 0.0370496, 0.0486149, 0.0848393, 0.185411, 0.289981", \
          "0.0304223, 0.0332816, 0.0373802, 0.0489442, 0.0851677, 0.185735, 0.290321", \
          "0.0315894, 0.0344458, 0.0385372, 0.0500947, 0.0863104, 0.186892, 0.291474", \
          "0.0345347, 0.0373792, 0.0414705, 0.0530232, 0.0892241, 0.189801, 0.294392", \
          "0.0411662, 0.0439956, 0.0480749, 0.0596119, 0.0957961, 0.196362, 0.300966" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0345567, 0.0297808, 0.0245318, 0.0120643, -0.0240585, -0.124146, -0.228597", \
          "0.0342514, 0.0294764, 0.0242283, 0.0117616, -0.0243621, -0.124449, -0.228883", \
          "0.0342688, 0.0294929, 0.0242437, 0.0117769, -0.0243438, -0.124432, -0.22889", \
          "0.0346284, 0.0298556, 0.0246057, 0.0121366, -0.0239894, -0.124074, -0.228526", \
          "0.0358168, 0.0310419, 0.0257878, 0.0133192, -0.0228191, -0.122908, -0.227353", \
          "0.0387639, 0.0339851, 0.0287255, 0.0162467, -0.0199068, -0.119997, -0.224441", \
          "0.0454036, 0.0406143, 0.0353439, 0.0228457, -0.0133333, -0.113432, -0.217871" \
          );
        }
      }
    }
  }
}
