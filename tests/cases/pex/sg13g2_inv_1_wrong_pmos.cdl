* Test input: the kit's sg13g2_inv_1 with its PMOS written as an NMOS, so LVS of the kit's
* layout against it must not match (ivrclk.pex must raise, naming the GDS).
.SUBCKT sg13g2_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_nmos m=1 w=1.12u l=130.00n ng=1
.ENDS
