* ivrclk (issue 22): clk->Q of ivrclk_sccerg_1 at the operating range's slowest sine (tt, 100 MHz) after
* Q is held at 0 for 32 edges with the clock running from the DC point: at 100 MHz clk->Q moves with how long Q
* was held, and the late tables' history (edge 1 after the DC point) is not always the slowest there.
* EN low; D at 0 V from t = 0, D rises at the trough before edge 32 (t = 320 ns, 50 ps ramp), so Q
* rises at edge 32.  5 fF on Q; a sine from 0 to VDD.  The two <...> paths are filled in by
* tests/_case_decks.py; moved to other corners by its at_corner.
.lib <PDK_ROOT>/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include <extracted ivrclk_sccerg_1 netlist>
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
VCLK clk 0 SIN(0.6 0.6 100MEG 0 0 -90)
VD d 0 PWL(0.0000n 0 319.9750n 0 320.0250n 1.2)
VEN en 0 0
X1 clk en d q vdd vss ivrclk_sccerg_1
CL q 0 5f
.tran 1p 336.0n 0 2p
.meas tran clkq_rise_edge32_held TRIG v(clk) VAL=0.6 RISE=33 TARG v(q) VAL=0.6 TD=322.50n RISE=1
.end
