* ivrclk_sccerg_1: gated single-ended conditional-capture energy-recovery flop (SCCER family)
* Hand-written.  CLK is the resonant sine (0..VDD); EN high stops every internal node.
* Sizes in um; sg13_lv devices at 1.2 V.
.SUBCKT ivrclk_sccerg_1 CLK EN D Q VDD VSS
*.PININFO CLK:I EN:I D:I Q:O VDD:B VSS:B
* CKB = NOR(CLK, EN): the delayed inverted clock.  Pull-down stronger than pull-up (trip below VDD/2),
* so CKB falls late enough on a rising sine to open the capture window and rises too late on a
* falling sine to open a second one.  Long gates slow it to set the window width.
MNCK  CKB CLK VSS VSS sg13_lv_nmos W=0.15u L=1.0u
MNCKE CKB EN  VSS VSS sg13_lv_nmos W=0.3u  L=0.13u
MPCK  ckp CLK VDD VDD sg13_lv_pmos W=0.3u  L=0.6u
MPCKE CKB EN  ckp VDD sg13_lv_pmos W=0.3u  L=0.6u
* DB = NOR(D, EN) and DG = NOT(DB) = D|EN: gated data.  While EN is high DB=0 and DG=1 hold still,
* whatever D does, so no stack node moves.  EN sits on top of the pull-up and MNDC holds the series
* node dp at VSS while EN is high: with D on top, dp was left at 0 by a gating entry with D=1 and
* charged through VDD/2 by D's first fall.
MND   DB  D   VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MNDE  DB  EN  VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MPDE  dp  EN  VDD VDD sg13_lv_pmos W=0.6u  L=0.13u
MPD   DB  D   dp  VDD sg13_lv_pmos W=0.6u  L=0.13u
MNDC  dp  EN  VSS VSS sg13_lv_nmos W=0.3u  L=0.13u
MNDG  DG  DB  VSS VSS sg13_lv_nmos W=0.3u  L=0.13u
MPDG  DG  DB  VDD VDD sg13_lv_pmos W=0.42u L=0.13u
* Set request: X falls in the window (CLK and CKB high) when D=1 and QB=1 (conditional capture).
* The sine drives the bottom device directly.
MNS1  X   CKB s1  VSS sg13_lv_nmos W=0.8u  L=0.13u
MNS2  s1  QB  s2  VSS sg13_lv_nmos W=0.8u  L=0.13u
MNS3  s2  DG  s3  VSS sg13_lv_nmos W=0.8u  L=0.13u
MNS4  s3  CLK VSS VSS sg13_lv_nmos W=0.8u  L=0.13u
* X is never left floating: restored by QB low (after a set) and kept by QI low (weak keeper).
MPXR  X   QB  VDD VDD sg13_lv_pmos W=0.3u  L=0.13u
MPXK  X   QI  VDD VDD sg13_lv_pmos W=0.15u L=0.5u
* Set: X low pulls the storage node QI high.
MPSET QI  X   VDD VDD sg13_lv_pmos W=0.42u L=0.13u
* Reset: QI falls in the window when DB=1.
MNR1  QI  CKB r1  VSS sg13_lv_nmos W=0.8u  L=0.13u
MNR2  r1  DB  r2  VSS sg13_lv_nmos W=0.8u  L=0.13u
MNR3  r2  CLK VSS VSS sg13_lv_nmos W=0.8u  L=0.13u
* Stack nodes isolated by two held-off gates are clamped while gated, so they cannot drift.
MNCS  s1  EN  VSS VSS sg13_lv_nmos W=0.8u  L=0.13u
MNCR  r1  EN  VSS VSS sg13_lv_nmos W=0.8u  L=0.13u
* Static storage: QB = NOT(QI), weak feedback QI = NOT(QB), output Q = NOT(QB).
MPQB  QB  QI  VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNQB  QB  QI  VSS VSS sg13_lv_nmos W=0.3u  L=0.13u
MPFB  QI  QB  VDD VDD sg13_lv_pmos W=0.15u L=0.5u
MNFB  QI  QB  VSS VSS sg13_lv_nmos W=0.15u L=0.5u
MPQ   Q   QB  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNQ   Q   QB  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
