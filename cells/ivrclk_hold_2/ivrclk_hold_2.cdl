* ivrclk_hold_2: hold-fix delay cell, drive 2.  X = A, delayed.
* Hand-written.  Four inverting stages: a minimum input inverter, two long-channel (L = 0.5 um)
* stages that set the delay, and an output inverter twice the drive of ivrclk_hold_1's (two fingers).
* The long-channel stages are wider than ivrclk_hold_1's (MN1/MP1 0.4/0.7 um, MN2/MP2 0.3/0.6 um
* against 0.15/0.3 um) so the doubled output stage's gate load leaves the delay within 10% of
* ivrclk_hold_1's at ss (widening MN2/MP2 alone could not: it loads n2 as much as it speeds n3).
* Sizes in um; sg13_lv devices at 1.2 V.
.SUBCKT ivrclk_hold_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A  VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP0 n1 A  VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN1 n2 n1 VSS VSS sg13_lv_nmos W=0.4u  L=0.5u
MP1 n2 n1 VDD VDD sg13_lv_pmos W=0.7u  L=0.5u
MN2 n3 n2 VSS VSS sg13_lv_nmos W=0.3u  L=0.5u
MP2 n3 n2 VDD VDD sg13_lv_pmos W=0.6u  L=0.5u
MN3a X  n3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN3b X  n3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP3a X  n3 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP3b X  n3 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
