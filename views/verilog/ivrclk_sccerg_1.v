// ivrclk_sccerg_1: Q takes D at a rising CLK while EN is low; Q holds while EN is high
// Written by ivrclk.verilog from ivrclk_sccerg_1/manifest.yaml and ivrclk_sccerg_1__tt.lib;
// do not edit.  Power pins are not ports (as in the kit's sg13g2_stdcell.v).
`timescale 1ns/1ps
`celldefine
module ivrclk_sccerg_1 (CLK, EN, D, Q);
  input CLK, EN, D;
  output Q;
  reg IQ, notifier;
  wire IQN = ~IQ;

  // next_state (D&!EN)|(IQ&EN), clocked_on CLK
  always @(posedge CLK) IQ <= (D & ~EN) | (IQ & EN);
  // a timing-check violation makes the stored value unknown
  always @(notifier) IQ <= 1'bx;
  buf (Q, IQ);

  specify
    // ivrclk_sccerg_1__tt.lib: each number is the table point of the smallest load and the
    // smallest transitions (the sine clock's transition axis has one point)
    // Q rise: cell_rise at index_1=1.47584 (input_net_transition), index_2=0.001 (total_output_net_capacitance); fall: cell_fall at index_1=1.47584 (input_net_transition), index_2=0.001 (total_output_net_capacitance)
    (posedge CLK => (Q : D)) = (0.5813, 0.4701);
    // EN rise: setup_rising/hold_rising rise_constraint at index_1=1.47584 (related_pin_transition), index_2=0.02 (constrained_pin_transition)
    $setuphold(posedge CLK, posedge EN, -0.1406, 0.3018, notifier);
    // EN fall: setup_rising/hold_rising fall_constraint at index_1=1.47584 (related_pin_transition), index_2=0.02 (constrained_pin_transition)
    $setuphold(posedge CLK, negedge EN, 1.2964, -1.1713, notifier);
    // D rise: setup_rising/hold_rising rise_constraint at index_1=1.47584 (related_pin_transition), index_2=0.02 (constrained_pin_transition)
    $setup(posedge D, posedge CLK, 0.0183, notifier);
    $hold(posedge CLK, posedge D, 0.2842, notifier);
    // D fall: setup_rising/hold_rising fall_constraint at index_1=1.47584 (related_pin_transition), index_2=0.02 (constrained_pin_transition)
    $setup(negedge D, posedge CLK, 0.0632, notifier);
    $hold(posedge CLK, negedge D, 0.2374, notifier);
  endspecify
endmodule
`endcelldefine
