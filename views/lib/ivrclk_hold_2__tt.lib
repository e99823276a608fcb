/*
 * ivrclk_hold_2 at tt (ivrclk_hold_2_typ_1p20V_25C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/comb.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_hold_2/pex/ivrclk_hold_2.pex.spice (extracted, sha256 50f911ff0c67de8a).  Area: views/lef/ivrclk_hold_2.lef SIZE 7.2 BY 3.78.
 * Corner: mos_tt, VDD 1.2 V, 25 C.  Function: X = A.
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
library (ivrclk_hold_2_typ_1p20V_25C) {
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
    cell_leakage_power : 385.264;
    leakage_power () {
      value : 420.234;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 350.293;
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
      capacitance : 0.00155869;
      rise_capacitance : 0.00156392;
      fall_capacitance : 0.00155346;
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
          "0.417427, 0.431973, 0.446206, 0.475824, 0.545724, 0.712623, 0.881166", \
          "0.45195, 0.4665, 0.480733, 0.510358, 0.580279, 0.747281, 0.915789", \
          "0.48123, 0.495777, 0.510011, 0.539637, 0.609568, 0.776615, 0.945178", \
          "0.528384, 0.542932, 0.557168, 0.586793, 0.656734, 0.823795, 0.99246", \
          "0.596882, 0.611454, 0.6257, 0.655354, 0.725299, 0.892358, 1.06102", \
          "0.690856, 0.705381, 0.719633, 0.749302, 0.819236, 0.986291, 1.15493", \
          "0.813395, 0.828021, 0.842328, 0.872048, 0.94203, 1.10909, 1.27777" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0657837, 0.080045, 0.096044, 0.135279, 0.252133, 0.585497, 0.94", \
          "0.0657814, 0.080052, 0.0960655, 0.13529, 0.25218, 0.585521, 0.939795", \
          "0.0657854, 0.0800669, 0.0960692, 0.135298, 0.252149, 0.585574, 0.939985", \
          "0.0658024, 0.0800786, 0.0960689, 0.135315, 0.252156, 0.585578, 0.940095", \
          "0.0658938, 0.0801552, 0.0961625, 0.135389, 0.252231, 0.585537, 0.940097", \
          "0.0660224, 0.0802882, 0.0962556, 0.135419, 0.252109, 0.585505, 0.940051", \
          "0.066434, 0.0806681, 0.0966433, 0.135793, 0.252339, 0.585504, 0.939907" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.455046, 0.471531, 0.487969, 0.521588, 0.594614, 0.746553, 0.888776", \
          "0.489976, 0.506462, 0.522905, 0.556531, 0.629567, 0.781608, 0.923865", \
          "0.52296, 0.539453, 0.555892, 0.589518, 0.662569, 0.814633, 0.956932", \
          "0.582798, 0.599282, 0.615727, 0.649356, 0.722408, 0.874489, 1.01681", \
          "0.672787, 0.689275, 0.705712, 0.739329, 0.812338, 0.964382, 1.10678", \
          "0.7974, 0.813915, 0.83032, 0.863927, 0.936924, 1.08895, 1.23136", \
          "0.96685, 0.983246, 0.999684, 1.03333, 1.10643, 1.25851, 1.40084" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.092824, 0.106162, 0.121119, 0.155495, 0.246985, 0.489106, 0.744754", \
          "0.0928281, 0.106164, 0.121123, 0.155514, 0.24702, 0.489138, 0.744863", \
          "0.092826, 0.106163, 0.12113, 0.155514, 0.247022, 0.489132, 0.744759", \
          "0.092831, 0.106169, 0.121126, 0.155516, 0.247039, 0.489197, 0.744896", \
          "0.0928628, 0.106202, 0.121155, 0.155531, 0.247041, 0.489161, 0.744854", \
          "0.0929231, 0.106258, 0.121213, 0.155561, 0.247051, 0.4892, 0.744941", \
          "0.0933036, 0.106612, 0.121551, 0.155878, 0.247289, 0.489241, 0.744922" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0233849, 0.0260875, 0.0296684, 0.0394092, 0.0694937, 0.152691, 0.239133", \
          "0.0231, 0.0258029, 0.0293838, 0.0391235, 0.0692065, 0.152407, 0.238824", \
          "0.0229366, 0.0256402, 0.0292208, 0.0389608, 0.0690455, 0.152261, 0.238701", \
          "0.0228482, 0.0255508, 0.0291317, 0.0388717, 0.0689554, 0.152167, 0.238624", \
          "0.0229945, 0.0256966, 0.0292765, 0.0390162, 0.0690997, 0.152315, 0.238787", \
          "0.0236724, 0.0263683, 0.0299457, 0.0396813, 0.0697558, 0.152972, 0.239435", \
          "0.0254805, 0.0281744, 0.0317496, 0.0414812, 0.0715454, 0.154757, 0.241227" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0254381, 0.0219719, 0.0181249, 0.00840773, -0.0211095, -0.103707, -0.190013", \
          "0.0251934, 0.0217322, 0.0178759, 0.00815735, -0.0213585, -0.103963, -0.190258", \
          "0.0250802, 0.0216208, 0.01776, 0.00803909, -0.0214783, -0.104078, -0.190366", \
          "0.0250084, 0.0215446, 0.0176823, 0.00796084, -0.0215579, -0.104156, -0.19047", \
          "0.0251544, 0.021689, 0.017825, 0.00810014, -0.021424, -0.104027, -0.19032", \
          "0.0258215, 0.0223577, 0.0184909, 0.00876277, -0.0207708, -0.103371, -0.189667", \
          "0.0276288, 0.0241542, 0.0202849, 0.0105496, -0.0189963, -0.101597, -0.18789" \
          );
        }
      }
    }
  }
}
