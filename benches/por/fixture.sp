* por fixture: pd_ctl, the sequencer's gate netlist and the core, without receivers or combiner

.subckt por_fixture PD CLK VDD VDDPA VSS
Xctl CLK CLKREQ PD VSS CLKI PDI MODEI PORN RXEN1_D RXEN2_D DRVEN_D PARK1_D PARK2_D CLAMP_D
+ RXEN1 RXEN2 PARK1 PARK2 EN CLAMPP D1 D2 VDDN1 VSSP1 VDDN2 VSSP2 VDD VSS pd_ctl
Xseq CLKI PDI PORN MODEI RXEN1_D RXEN2_D DRVEN_D PARK1_D PARK2_D CLAMP_D CLKREQ VDD VSS wake_seq

* The receivers are left out, so the drivers' inputs sit at ground.
Xcore VSS VSS EN PARK1 PARK2 CLAMPP D1 D2 VDDPA VSS VDDPA VSS
+ VDD VDDN1 VSSP1 VDDN2 VSSP2 VSS core

* wiring as in placo
CWEN EN VSS 20f
CWPK1 PARK1 VSS 20f
CWPK2 PARK2 VSS 20f
CWCL CLAMPP VSS 20f
CWK1 D1 VSS 15f
CWK2 D2 VSS 15f
.ends por_fixture
