* an extracted-style netlist whose NMOS source sits on VSS.P0.nSD, a rail sub-node no resistor
* joins to VSS (the klayout-pex gap): the characterizer must refuse it, naming the node
.SUBCKT inv_x A Y VDD VSS
X1 Y A VSS.P0.nSD VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X2 Y A VDD.P0.pSD VDD sg13_lv_pmos w=6.4e-07 l=1.3e-07
Rext_1 VDD VDD.P0.pSD 17
Cext_1 Y VSS 0.1f
.ENDS inv_x
