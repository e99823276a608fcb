/*
 * ivrclk_hold_1 at tt (ivrclk_hold_1_typ_1p20V_25C): written by ivrclk.liberty from our
 * own ngspice benches (ivrclk/comb.py); do not edit, run `python -m ivrclk.liberty --update`.
 * Netlist: build/cells/ivrclk_hold_1/pex/ivrclk_hold_1.pex.spice (extracted, sha256 09f1bab361133a9d).  Area: views/lef/ivrclk_hold_1.lef SIZE 6.24 BY 3.78.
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
library (ivrclk_hold_1_typ_1p20V_25C) {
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
  cell (ivrclk_hold_1) {
    area : 23.5872;
    cell_leakage_power : 204.599;
    leakage_power () {
      value : 220.286;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 188.912;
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
      capacitance : 0.00156157;
      rise_capacitance : 0.0015734;
      fall_capacitance : 0.00154973;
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
          "0.423303, 0.44708, 0.46928, 0.516647, 0.639558, 0.962702, 1.29729", \
          "0.455168, 0.478954, 0.501162, 0.548546, 0.671533, 0.994763, 1.32936", \
          "0.478291, 0.502073, 0.524281, 0.571671, 0.694674, 1.01801, 1.35259", \
          "0.512646, 0.536447, 0.558671, 0.606055, 0.729064, 1.05241, 1.38699", \
          "0.560611, 0.58439, 0.606601, 0.654009, 0.777003, 1.10032, 1.43491", \
          "0.624698, 0.648454, 0.67067, 0.718075, 0.841063, 1.16443, 1.49903", \
          "0.706441, 0.730324, 0.752599, 0.800033, 0.923022, 1.24643, 1.58102" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0708419, 0.0964259, 0.125157, 0.199732, 0.435247, 1.11241, 1.82591", \
          "0.0708488, 0.096447, 0.125182, 0.199764, 0.435283, 1.11221, 1.82582", \
          "0.0708542, 0.096441, 0.125176, 0.199766, 0.435281, 1.1123, 1.82581", \
          "0.0708543, 0.0964528, 0.125188, 0.199773, 0.435304, 1.1124, 1.82588", \
          "0.0708984, 0.0965088, 0.125222, 0.199823, 0.435317, 1.11239, 1.8259", \
          "0.0709808, 0.0965467, 0.125226, 0.19971, 0.435104, 1.11235, 1.82589", \
          "0.071239, 0.0967971, 0.125465, 0.199905, 0.435215, 1.11231, 1.82584" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.447774, 0.474543, 0.499244, 0.5489, 0.66275, 0.929494, 1.1979", \
          "0.48189, 0.508661, 0.533361, 0.583035, 0.696926, 0.963734, 1.23212", \
          "0.511282, 0.538062, 0.562771, 0.612451, 0.726364, 0.993249, 1.26164", \
          "0.556963, 0.583777, 0.608516, 0.658214, 0.772126, 1.03906, 1.30745", \
          "0.621551, 0.648362, 0.673103, 0.722771, 0.836692, 1.10367, 1.37207", \
          "0.712142, 0.738846, 0.763486, 0.81325, 0.927098, 1.19412, 1.46249", \
          "0.839973, 0.866625, 0.891329, 0.941021, 1.05496, 1.32195, 1.59032" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0924448, 0.116352, 0.141378, 0.200187, 0.369319, 0.846019, 1.35393", \
          "0.092446, 0.116364, 0.141384, 0.200216, 0.369406, 0.84612, 1.35384", \
          "0.092446, 0.116357, 0.141385, 0.200219, 0.369413, 0.846089, 1.35393", \
          "0.092449, 0.116362, 0.141384, 0.200206, 0.369352, 0.846155, 1.35398", \
          "0.0924959, 0.116403, 0.141423, 0.200266, 0.369436, 0.846149, 1.35399", \
          "0.0924897, 0.116355, 0.141362, 0.200199, 0.369257, 0.846139, 1.35396", \
          "0.0926286, 0.116481, 0.14151, 0.200291, 0.369295, 0.846062, 1.35381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0122319, 0.015071, 0.0187048, 0.0284604, 0.0584481, 0.141492, 0.227913", \
          "0.0119773, 0.0148174, 0.0184518, 0.0282076, 0.0582054, 0.141275, 0.227697", \
          "0.0119216, 0.0147612, 0.0183956, 0.028152, 0.0581447, 0.141226, 0.227647", \
          "0.0119621, 0.0148019, 0.0184367, 0.0281929, 0.0581854, 0.141249, 0.22767", \
          "0.0122434, 0.0150815, 0.0187152, 0.0284717, 0.0584643, 0.141527, 0.22795", \
          "0.0130481, 0.0158839, 0.0195166, 0.0292705, 0.0592614, 0.142329, 0.228753", \
          "0.0149632, 0.017799, 0.0214312, 0.0311825, 0.0611693, 0.144238, 0.230664" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0140101, 0.0108941, 0.00728109, -0.00227313, -0.0318907, -0.114733, -0.201123", \
          "0.0137844, 0.0106717, 0.00705294, -0.00250068, -0.0321251, -0.114973, -0.20135", \
          "0.0137455, 0.0106334, 0.00701391, -0.00253935, -0.0321612, -0.115004, -0.201381", \
          "0.0137938, 0.0106802, 0.00706124, -0.00249166, -0.0321144, -0.114945, -0.201321", \
          "0.0140668, 0.0109521, 0.00733195, -0.00222215, -0.0318455, -0.114679, -0.201055", \
          "0.0148405, 0.0117216, 0.00809886, -0.001455, -0.031081, -0.113912, -0.200288", \
          "0.0166982, 0.0135764, 0.00995381, 0.000394316, -0.0292341, -0.112062, -0.198436" \
          );
        }
      }
    }
  }
}
