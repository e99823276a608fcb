// ivrclk_hold_2: X = A, delayed (hold fix)
// Written by ivrclk.verilog from ivrclk_hold_2/manifest.yaml and ivrclk_hold_2__tt.lib;
// do not edit.  Power pins are not ports (as in the kit's sg13g2_stdcell.v).
`timescale 1ns/1ps
`celldefine
module ivrclk_hold_2 (A, X);
  input A;
  output X;

  // function A (ivrclk_hold_2__tt.lib pin X; manifest verilog_function A)
  assign X = A;

  specify
    // ivrclk_hold_2__tt.lib: each number is cell_rise / cell_fall at the table point of the smallest load
    // and the smallest input transition
    // A -> X (positive_unate): at index_1=0.0186 (input_net_transition), index_2=0.001 (total_output_net_capacitance)
    (A => X) = (0.4174, 0.4550);
  endspecify
endmodule
`endcelldefine
