* ivrclk_hold_1: hold-fix delay cell, drive 1.  X = A, delayed.
* Hand-written.  Four inverting stages: a minimum input inverter, two long-channel (L = 0.5 um)
* minimum-width stages that set the delay, and an output inverter sized as the kit's drive-1 gates.
* Sizes in um; sg13_lv devices at 1.2 V.
.SUBCKT ivrclk_hold_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A  VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP0 n1 A  VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN1 n2 n1 VSS VSS sg13_lv_nmos W=0.15u L=0.5u
MP1 n2 n1 VDD VDD sg13_lv_pmos W=0.3u  L=0.5u
MN2 n3 n2 VSS VSS sg13_lv_nmos W=0.15u L=0.5u
MP2 n3 n2 VDD VDD sg13_lv_pmos W=0.3u  L=0.5u
MN3 X  n3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP3 X  n3 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
