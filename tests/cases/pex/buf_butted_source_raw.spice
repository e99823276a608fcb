* Test input in kpex 2.5D form: buf_good_raw.spice without Rext_11, as kpex writes a source
* diffusion that reaches VSS only through Activ butted onto the tie strip: VSS.P0.nSD has no
* resistor to VSS (only capacitors).  Raw: floating; normalised: tied to VSS.
.SUBCKT case_buf VSS Y A VDD
X$1 \$3.P0.nSD A.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 as=1.4e-13
+ ad=1.4e-13 ps=1.5e-06 pd=1.5e-06
X$2 \$3.P0.pSD A.P1.GatPoly VDD.P0.pSD VDD sg13_lv_pmos w=6.4e-07 l=1.3e-07 as=2.2e-13
+ ad=2.2e-13 ps=1.9e-06 pd=1.9e-06
X$3 Y.P0.nSD \$3.P1.GatPoly VSS.P1.nSD VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=2.5e-13
+ ad=2.5e-13 ps=2.1e-06 pd=2.1e-06
X$4 Y.P0.pSD \$3.P2.GatPoly VDD.P1.pSD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07 as=3.8e-13
+ ad=3.8e-13 ps=2.9e-06 pd=2.9e-06
Cext_1 \$3.$0.Metal1 VSS 0.0412f
Cext_2 \$3.$0.Metal1 A 0.0133f
Cext_3 Y VSS.P1.nSD 0.0021f
Cext_4 VSS.P0.nSD A.P0.GatPoly 0.0031f
Rext_1 A A.P0.GatPoly 11.9
Rext_2 A A.P1.GatPoly 12.4
Rext_3 \$3 \$3.$0.Metal1 0.31
Rext_4 \$3.$0.Metal1 \$3.P0.nSD 17
Rext_5 \$3.$0.Metal1 \$3.P0.pSD 17
Rext_6 \$3 \$3.P1.GatPoly 10.2
Rext_7 \$3 \$3.P2.GatPoly 10.7
Rext_8 Y Y.P0.nSD 17
Rext_9 Y Y.P0.pSD 17
Rext_10 VSS VSS.$0.Metal1 0.44
Rext_12 VSS.$0.Metal1 VSS.P1.nSD 17
Rext_13 VDD VDD.$0.Metal1 0.44
Rext_14 VDD.$0.Metal1 VDD.P0.pSD 17
Rext_15 VDD.$0.Metal1 VDD.P1.pSD 17
.ENDS case_buf
