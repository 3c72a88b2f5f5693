* placo: receivers, core, combiner and the wake-up sequencer

.subckt placo S1 S2 PD CLK MODE OUT VDD VDDPA VSS
Xrx1 S1 IN1 RXEN1 VDD VSS rx
Xrx2 S2 IN2 RXEN2 VDD VSS rx
Xctl CLK CLKREQ PD MODE CLKI PDI MODEI PORN RXEN1_D RXEN2_D DRVEN_D PARK1_D PARK2_D CLAMP_D
+ RXEN1 RXEN2 PARK1 PARK2 EN CLAMPP D1 D2 VDDN1 VSSP1 VDDN2 VSSP2 VDD VSS pd_ctl
Xcore IN1 IN2 EN PARK1 PARK2 CLAMPP D1 D2 VDDPA1 VSSPA1 VDDPA2 VSSPA2
+ VDD VDDN1 VSSP1 VDDN2 VSSP2 VSS core
Xcombiner D1 D2 OUT VSS combiner
Xdecap VDDPA VDDPA_RAIL VSS pa_decap
Xvdecap VDD VSS vdd_decap

* sequencer
* Its netlist comes with the bench: the RTL through d_cosim, or the gate netlist on the kit's
* cells where the supply current matters.
Xseq CLKI PDI PORN MODEI RXEN1_D RXEN2_D DRVEN_D PARK1_D PARK2_D CLAMP_D CLKREQ VDD VSS wake_seq

* estimated wiring between the blocks
* Each pair's supply and ground strap runs about 100 um of wide top metal to the decoupling's
* rail and to the ground pin.
RPA1 VDDPA_RAIL VDDPA1 20m
RPA2 VDDPA_RAIL VDDPA2 20m
RGA1 VSSPA1 VSS 20m
RGA2 VSSPA2 VSS 20m
CWIN1 IN1 VSS 15f
CWIN2 IN2 VSS 15f
CWEN EN VSS 20f
CWPK1 PARK1 VSS 20f
CWPK2 PARK2 VSS 20f
CWCL CLAMPP VSS 20f
CWOUT OUT VSS 100f
* The keeper's sinks sit in pd_ctl and reach each drain through about 150 um of narrow metal.
CWK1 D1 VSS 15f
CWK2 D2 VSS 15f
.ends placo
