* Our inverter in the kit's device names, for the lclayout route test (tests/test_lclayout.py).
.SUBCKT ivrclk_lcl_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
