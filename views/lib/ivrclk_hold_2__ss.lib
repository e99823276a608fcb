/*
 * ivrclk_hold_2 at ss (ivrclk_hold_2_slow_1p08V_125C): written by ivrclk.liberty from our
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
library (ivrclk_hold_2_slow_1p08V_125C) {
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
      capacitance : 0.00146749;
      rise_capacitance : 0.00146719;
      fall_capacitance : 0.0014678;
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
          "0.667991, 0.692415, 0.716022, 0.764628, 0.877122, 1.14009, 1.40363", \
          "0.70503, 0.729457, 0.753074, 0.801696, 0.91423, 1.17714, 1.44069", \
          "0.738464, 0.762899, 0.786519, 0.835137, 0.947691, 1.21069, 1.47421", \
          "0.800092, 0.824517, 0.848133, 0.896757, 1.00933, 1.27241, 1.53592", \
          "0.897116, 0.921538, 0.945154, 0.993789, 1.10636, 1.36945, 1.63297", \
          "1.03749, 1.06188, 1.0855, 1.13414, 1.24678, 1.50988, 1.77341", \
          "1.23061, 1.25512, 1.27879, 1.3275, 1.4401, 1.70318, 1.96675" \
          );
        }
        rise_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.111659, 0.134553, 0.159877, 0.221231, 0.40043, 0.907302, 1.44682", \
          "0.111656, 0.134566, 0.159906, 0.221274, 0.4005, 0.907312, 1.44683", \
          "0.111665, 0.134577, 0.159892, 0.221277, 0.400503, 0.907374, 1.44684", \
          "0.111653, 0.134563, 0.159918, 0.221262, 0.400477, 0.907382, 1.44687", \
          "0.111695, 0.134612, 0.159922, 0.221286, 0.400485, 0.907409, 1.44689", \
          "0.111804, 0.134723, 0.160047, 0.221405, 0.400597, 0.907433, 1.44691", \
          "0.11228, 0.135115, 0.160416, 0.22166, 0.400471, 0.907158, 1.44687" \
          );
        }
        cell_fall (ivrclk_delay_slew_x_load) {
          values ( \
          "0.718533, 0.745308, 0.771413, 0.824363, 0.940003, 1.18485, 1.41724", \
          "0.75496, 0.781742, 0.807847, 0.8608, 0.976484, 1.22133, 1.4537", \
          "0.789917, 0.816694, 0.842819, 0.895787, 1.01147, 1.25639, 1.48878", \
          "0.858961, 0.885737, 0.911857, 0.964828, 1.08053, 1.32548, 1.55787", \
          "0.979779, 1.00656, 1.03267, 1.08564, 1.20136, 1.44631, 1.67869", \
          "1.15708, 1.18386, 1.20998, 1.26301, 1.37867, 1.62362, 1.856", \
          "1.40215, 1.42883, 1.4549, 1.50793, 1.62363, 1.86856, 2.10087" \
          );
        }
        fall_transition (ivrclk_delay_slew_x_load) {
          values ( \
          "0.14447, 0.166208, 0.189684, 0.243687, 0.389589, 0.781025, 1.19642", \
          "0.144469, 0.166208, 0.189697, 0.243712, 0.389688, 0.781164, 1.19652", \
          "0.14447, 0.166219, 0.189695, 0.243712, 0.389638, 0.781201, 1.19653", \
          "0.144476, 0.166219, 0.1897, 0.243708, 0.389672, 0.781196, 1.19652", \
          "0.144476, 0.166223, 0.189715, 0.243724, 0.389705, 0.781183, 1.19653", \
          "0.144562, 0.166305, 0.18979, 0.243811, 0.389762, 0.781237, 1.19655", \
          "0.144794, 0.166493, 0.189935, 0.24393, 0.389792, 0.781255, 1.19649" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0182693, 0.0205258, 0.0234548, 0.031369, 0.055758, 0.123173, 0.193214", \
          "0.0181289, 0.0203852, 0.0233134, 0.0312288, 0.0556169, 0.123039, 0.193079", \
          "0.0180129, 0.0202695, 0.0231975, 0.0311128, 0.0555021, 0.122922, 0.192963", \
          "0.017876, 0.0201323, 0.0230601, 0.0309759, 0.0553671, 0.122796, 0.192837", \
          "0.0178096, 0.0200663, 0.0229941, 0.0309096, 0.0552997, 0.122725, 0.192767", \
          "0.0179424, 0.0201958, 0.0231222, 0.0310366, 0.055425, 0.122848, 0.192892", \
          "0.0185023, 0.0207555, 0.0236808, 0.0315922, 0.0559722, 0.123397, 0.193447" \
          );
        }
        fall_power (ivrclk_power_slew_x_load) {
          values ( \
          "0.0195354, 0.0169421, 0.0139357, 0.00615175, -0.0177218, -0.0846237, -0.154531", \
          "0.0193848, 0.0167918, 0.0137865, 0.00600223, -0.0178733, -0.0847749, -0.154682", \
          "0.0192981, 0.016705, 0.0137002, 0.00591567, -0.0179601, -0.0848631, -0.15477", \
          "0.019181, 0.0165879, 0.0135829, 0.00579865, -0.0180776, -0.0849787, -0.154885", \
          "0.0191056, 0.0165127, 0.013508, 0.00572359, -0.0181543, -0.0850564, -0.154962", \
          "0.0192175, 0.0166233, 0.0136174, 0.00583325, -0.0180495, -0.0849517, -0.154856", \
          "0.0197639, 0.0171653, 0.0141571, 0.00636842, -0.0175221, -0.0844229, -0.154324" \
          );
        }
      }
    }
  }
}
