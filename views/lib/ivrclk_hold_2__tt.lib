/*
 * ivrclk_hold_2 at tt (ivrclk_typ_1p20V_25C): written by ivrclk.liberty from our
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
library (ivrclk_typ_1p20V_25C) {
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
      capacitance : 0.00155913;
      rise_capacitance : 0.0015643;
      fall_capacitance : 0.00155395;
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
          "0.417426, 0.431971, 0.446203, 0.475829, 0.54575, 0.712759, 0.881341", \
          "0.45195, 0.466503, 0.48074, 0.510372, 0.580279, 0.747277, 0.915851", \
          "0.481236, 0.495793, 0.510032, 0.539691, 0.609715, 0.776666, 0.945181", \
          "0.5284, 0.542953, 0.557201, 0.586866, 0.656966, 0.824105, 0.992655", \
          "0.596943, 0.611506, 0.625757, 0.655421, 0.725496, 0.892798, 1.0612", \
          "0.690887, 0.705456, 0.71971, 0.749389, 0.819469, 0.986683, 1.15519", \
          "0.813496, 0.828097, 0.842398, 0.872144, 0.942291, 1.10945, 1.27797" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0657724, 0.0800467, 0.0960413, 0.135269, 0.25212, 0.585502, 0.940052", \
          "0.0658668, 0.0802283, 0.0961325, 0.135495, 0.252237, 0.585523, 0.940049", \
          "0.0659571, 0.0802411, 0.0962688, 0.135539, 0.252383, 0.585582, 0.939999", \
          "0.0659656, 0.0802019, 0.0962308, 0.135428, 0.252453, 0.585815, 0.939921", \
          "0.0660408, 0.0803662, 0.096394, 0.135563, 0.252618, 0.58575, 0.940036", \
          "0.0662329, 0.0805285, 0.0964092, 0.135785, 0.252711, 0.585842, 0.940109", \
          "0.0665911, 0.080845, 0.0969066, 0.135999, 0.252958, 0.586115, 0.939876" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.45505, 0.471533, 0.487978, 0.521602, 0.594647, 0.746686, 0.88894", \
          "0.489979, 0.506467, 0.522903, 0.556514, 0.629563, 0.781594, 0.923847", \
          "0.522978, 0.53947, 0.555912, 0.589544, 0.662654, 0.814684, 0.956932", \
          "0.582828, 0.599314, 0.615754, 0.649404, 0.722549, 0.874759, 1.01699", \
          "0.672782, 0.689265, 0.705707, 0.739343, 0.812531, 0.964742, 1.10698", \
          "0.797404, 0.813885, 0.830336, 0.863938, 0.937092, 1.08931, 1.23155", \
          "0.966825, 0.983342, 0.999813, 1.03349, 1.10655, 1.25872, 1.40096" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.092825, 0.106157, 0.121111, 0.155485, 0.246973, 0.489087, 0.74478", \
          "0.0929019, 0.106301, 0.121311, 0.155711, 0.247077, 0.489151, 0.74481", \
          "0.0929378, 0.106284, 0.121315, 0.1556, 0.247454, 0.489209, 0.744845", \
          "0.0929429, 0.106289, 0.121231, 0.155756, 0.247524, 0.489686, 0.745193", \
          "0.0929537, 0.106303, 0.121294, 0.155803, 0.247278, 0.489699, 0.745011", \
          "0.0930538, 0.106376, 0.121401, 0.155697, 0.247455, 0.489854, 0.745225", \
          "0.093399, 0.106773, 0.121692, 0.156188, 0.24768, 0.48986, 0.745117" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0233848, 0.0260867, 0.0296684, 0.0394087, 0.0694934, 0.152703, 0.239157", \
          "0.0230996, 0.0258017, 0.0293826, 0.0391178, 0.0692006, 0.15241, 0.238863", \
          "0.0229385, 0.0256416, 0.0292231, 0.0389666, 0.0690641, 0.15227, 0.238723", \
          "0.0228503, 0.0255532, 0.0291341, 0.0388741, 0.0689573, 0.152203, 0.238652", \
          "0.0229991, 0.025701, 0.0292816, 0.0390246, 0.0691268, 0.152426, 0.238882", \
          "0.023674, 0.0263736, 0.0299532, 0.0396893, 0.0697746, 0.15298, 0.239438", \
          "0.0254855, 0.028179, 0.0317545, 0.0414876, 0.0715607, 0.154775, 0.241234" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0254384, 0.0219629, 0.0181253, 0.00840905, -0.0211067, -0.103707, -0.190011", \
          "0.025188, 0.0217313, 0.017875, 0.00815905, -0.0213586, -0.103959, -0.190263", \
          "0.0250824, 0.0216209, 0.0177611, 0.00803885, -0.0214608, -0.104064, -0.190372", \
          "0.0250107, 0.0215476, 0.0176843, 0.00796432, -0.0215449, -0.104151, -0.190471", \
          "0.0251554, 0.0216896, 0.0178262, 0.0081035, -0.0214141, -0.104011, -0.190314", \
          "0.0258229, 0.0223557, 0.0184911, 0.00876493, -0.020761, -0.103363, -0.189661", \
          "0.0276306, 0.0241589, 0.0202893, 0.0105543, -0.01899, -0.101586, -0.187882" \
          );
        }
      }
    }
  }
}
