/*
 * ivrclk_hold_1 at tt (ivrclk_typ_1p20V_25C): written by ivrclk.liberty from our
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
      capacitance : 0.00156229;
      rise_capacitance : 0.00157413;
      fall_capacitance : 0.00155046;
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
          "0.423297, 0.447076, 0.469284, 0.516664, 0.639635, 0.962894, 1.29748", \
          "0.455182, 0.478973, 0.501198, 0.54857, 0.671531, 0.994769, 1.32935", \
          "0.478306, 0.502101, 0.52434, 0.571832, 0.694797, 1.01801, 1.35259", \
          "0.51269, 0.536491, 0.55873, 0.606222, 0.729498, 1.05268, 1.38726", \
          "0.560636, 0.584439, 0.606667, 0.654157, 0.777411, 1.10053, 1.43514", \
          "0.624744, 0.648564, 0.670803, 0.718247, 0.841559, 1.1647, 1.49929", \
          "0.706587, 0.730443, 0.752705, 0.800204, 0.923409, 1.24662, 1.58122" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.0708434, 0.0964227, 0.125149, 0.199725, 0.435244, 1.11243, 1.82594", \
          "0.0709202, 0.0965085, 0.125251, 0.199895, 0.435281, 1.11242, 1.8259", \
          "0.0709992, 0.0966512, 0.125462, 0.20014, 0.435424, 1.11228, 1.82581", \
          "0.0709872, 0.0966868, 0.125332, 0.200181, 0.435757, 1.11195, 1.82566", \
          "0.0711035, 0.0966304, 0.125525, 0.200273, 0.435701, 1.11192, 1.82559", \
          "0.0711467, 0.0968354, 0.125515, 0.200285, 0.435621, 1.11205, 1.82566", \
          "0.0714583, 0.0969084, 0.1258, 0.200353, 0.435803, 1.11201, 1.82571" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.447774, 0.474535, 0.499253, 0.54893, 0.662824, 0.929653, 1.19806", \
          "0.481888, 0.508663, 0.533368, 0.583042, 0.696937, 0.963756, 1.23217", \
          "0.511312, 0.538087, 0.562797, 0.612515, 0.726432, 0.993247, 1.26163", \
          "0.557079, 0.583852, 0.608569, 0.658304, 0.772452, 1.03929, 1.30769", \
          "0.621634, 0.648416, 0.67316, 0.722905, 0.83709, 1.10392, 1.37234", \
          "0.712153, 0.738924, 0.763643, 0.813383, 0.927504, 1.19435, 1.46274", \
          "0.839922, 0.866748, 0.891485, 0.941234, 1.05528, 1.3221, 1.59052" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.092442, 0.116346, 0.141362, 0.200173, 0.369316, 0.846075, 1.35396", \
          "0.0925053, 0.116558, 0.141636, 0.200365, 0.369413, 0.846058, 1.35396", \
          "0.0925028, 0.116432, 0.141583, 0.200454, 0.369671, 0.846047, 1.3539", \
          "0.0925316, 0.116558, 0.141643, 0.200693, 0.369611, 0.846401, 1.35387", \
          "0.0926073, 0.116579, 0.14168, 0.200569, 0.370232, 0.846268, 1.35391", \
          "0.0926091, 0.116616, 0.141682, 0.200709, 0.370012, 0.846448, 1.35382", \
          "0.0927765, 0.116735, 0.141772, 0.200564, 0.370005, 0.846299, 1.35388" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0122315, 0.01507, 0.0187056, 0.028462, 0.0584543, 0.141515, 0.227936", \
          "0.0119776, 0.0148168, 0.0184609, 0.0282103, 0.0582022, 0.141263, 0.227684", \
          "0.0119226, 0.0147629, 0.018398, 0.028156, 0.0581534, 0.141214, 0.227635", \
          "0.0119641, 0.0148037, 0.0184387, 0.0281988, 0.0581924, 0.141273, 0.227696", \
          "0.0122444, 0.0150832, 0.0187173, 0.0284735, 0.0584719, 0.141545, 0.22797", \
          "0.0130487, 0.0158874, 0.0195217, 0.0292774, 0.0592732, 0.142329, 0.228754", \
          "0.0149656, 0.0178019, 0.0214342, 0.0311881, 0.0611764, 0.144241, 0.230667" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0140103, 0.0108887, 0.00728145, -0.00227097, -0.0318929, -0.114731, -0.201109", \
          "0.0137801, 0.0106714, 0.00705066, -0.00250103, -0.0321237, -0.114961, -0.201338", \
          "0.0137472, 0.0106337, 0.00701523, -0.00253803, -0.0321576, -0.114997, -0.201373", \
          "0.0137978, 0.0106835, 0.00706256, -0.0024913, -0.0321182, -0.114947, -0.201326", \
          "0.0140698, 0.0109543, 0.00733483, -0.00221783, -0.0318343, -0.114672, -0.201049", \
          "0.0148395, 0.011725, 0.00810438, -0.00144996, -0.0310701, -0.113912, -0.200284", \
          "0.0166968, 0.0135801, 0.00995765, 0.000400076, -0.0292264, -0.112057, -0.198433" \
          );
        }
      }
    }
  }
}
