* A broken netlist for tests/test_lclayout.py: the second device has no W and L.
.SUBCKT ivrclk_lcl_broken A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP Y A VDD VDD sg13_lv_pmos
.ENDS
