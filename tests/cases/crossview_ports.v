// Reader case for tests/test_crossview.py: non-ANSI header, supply ports under `ifdef, comments.
`timescale 1ns/10ps
module demo (CLK, EN, D, Q
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);  /* the port list ends here */
  input CLK, EN;   // two on one line
  input D;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg Q;
endmodule
