* A readable netlist lclayout refuses (no supply pin) for tests/test_lclayout.py: the tool's own
* message must come back naming this file.
.SUBCKT ivrclk_lcl_nosupply A Y VPP VSS
MN Y A VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP Y A VPP VPP sg13_lv_pmos W=0.6u L=0.13u
.ENDS
