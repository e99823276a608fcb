/*
 * ivrclk_hold_1 at ff (ivrclk_fast_1p32V_m40C): written by ivrclk.liberty from our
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
      capacitance : 0.00169637;
      rise_capacitance : 0.00172046;
      fall_capacitance : 0.00167227;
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
          "0.282812, 0.297996, 0.312427, 0.343173, 0.422301, 0.628879, 0.842413", \
          "0.3083, 0.323492, 0.337943, 0.368757, 0.447857, 0.654405, 0.867938", \
          "0.323922, 0.339111, 0.353565, 0.384377, 0.463696, 0.670182, 0.883721", \
          "0.345943, 0.361142, 0.375583, 0.406404, 0.485799, 0.692754, 0.906209", \
          "0.375792, 0.390985, 0.40545, 0.436255, 0.51565, 0.722469, 0.93597", \
          "0.414043, 0.429256, 0.44372, 0.474532, 0.553944, 0.760812, 0.97425", \
          "0.457579, 0.47284, 0.487363, 0.518234, 0.597556, 0.804456, 1.01797" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0470259, 0.063767, 0.0825731, 0.130897, 0.283228, 0.721745, 1.18422", \
          "0.0471027, 0.0639426, 0.0826615, 0.131158, 0.283259, 0.721729, 1.1842", \
          "0.0471033, 0.0638817, 0.0827437, 0.13106, 0.283545, 0.721513, 1.18405", \
          "0.0471851, 0.0639802, 0.0827369, 0.131228, 0.283398, 0.721774, 1.18388", \
          "0.0472493, 0.0640086, 0.082849, 0.131286, 0.283625, 0.721815, 1.18399", \
          "0.0473973, 0.064158, 0.0828944, 0.131339, 0.283758, 0.721827, 1.18401", \
          "0.0477378, 0.0645247, 0.0832464, 0.131683, 0.283801, 0.721866, 1.18416" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.297693, 0.31515, 0.331777, 0.365787, 0.443664, 0.624072, 0.804454", \
          "0.328309, 0.345558, 0.362177, 0.396208, 0.474087, 0.654481, 0.834858", \
          "0.34983, 0.367079, 0.383704, 0.417765, 0.495789, 0.676175, 0.856542", \
          "0.380816, 0.398081, 0.414687, 0.448729, 0.526872, 0.70763, 0.887987", \
          "0.425453, 0.442736, 0.459345, 0.493394, 0.571526, 0.752228, 0.932579", \
          "0.490504, 0.507763, 0.524418, 0.558497, 0.636522, 0.817166, 0.997529", \
          "0.585138, 0.602394, 0.61899, 0.653062, 0.731141, 0.911781, 1.09214" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0642817, 0.0802556, 0.0979487, 0.139673, 0.258538, 0.591868, 0.946729", \
          "0.0643619, 0.0803373, 0.0980612, 0.139962, 0.258641, 0.591829, 0.946676", \
          "0.0643469, 0.0803781, 0.0981322, 0.139968, 0.258987, 0.591899, 0.946637", \
          "0.0643533, 0.0803665, 0.0981314, 0.139982, 0.259056, 0.592324, 0.946739", \
          "0.0643974, 0.0803968, 0.0981236, 0.139931, 0.259051, 0.59236, 0.946802", \
          "0.0644352, 0.0804729, 0.0981974, 0.140055, 0.259158, 0.592238, 0.946832", \
          "0.0646866, 0.0806777, 0.0983377, 0.140211, 0.258996, 0.592289, 0.946881" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0157226, 0.0189692, 0.0232874, 0.0350218, 0.0712671, 0.171749, 0.276316", \
          "0.0155126, 0.0187291, 0.0230493, 0.0347916, 0.0710335, 0.171517, 0.276083", \
          "0.0156383, 0.0188544, 0.0231709, 0.0349059, 0.0711224, 0.171603, 0.276166", \
          "0.0161404, 0.019356, 0.0236722, 0.0354082, 0.071692, 0.172181, 0.276748", \
          "0.0174756, 0.0206895, 0.0250051, 0.0367413, 0.0729782, 0.173458, 0.278024", \
          "0.0205566, 0.0237669, 0.0280792, 0.0398107, 0.0760634, 0.17656, 0.281125", \
          "0.0272046, 0.0304063, 0.0347147, 0.0464387, 0.0826757, 0.183172, 0.287746" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0182849, 0.0142525, 0.00966224, -0.00206223, -0.0379899, -0.138248, -0.242769", \
          "0.0183092, 0.0141097, 0.00949599, -0.00222821, -0.0381576, -0.138417, -0.242938", \
          "0.0184788, 0.0142721, 0.00966011, -0.00206303, -0.0380119, -0.138237, -0.242794", \
          "0.0190046, 0.014797, 0.0101826, -0.00154825, -0.0374649, -0.137676, -0.242197", \
          "0.0203312, 0.0161228, 0.0115085, -0.000218505, -0.0361366, -0.136392, -0.240913", \
          "0.0233725, 0.0191608, 0.0145456, 0.00281681, -0.0331038, -0.13336, -0.237878", \
          "0.0299692, 0.0257524, 0.0211287, 0.00939023, -0.0265405, -0.126793, -0.231313" \
          );
        }
      }
    }
  }
}
