* a CDL whose third device line has no W and L: load_netlist must name this file and line
.SUBCKT ivrclk_sccerg_1 CLK EN D Q VDD VSS
MNCK  CKB CLK VSS VSS sg13_lv_nmos W=0.15u L=0.8u
MPCK  ckp CLK VDD VDD sg13_lv_pmos
.ENDS
