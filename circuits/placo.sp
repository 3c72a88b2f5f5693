* placo: receivers, core, combiner and the wake-up sequencer

.subckt placo S1 S2 PD CLK OUT VDD VDDPA VSS
Xrx1 S1 IN1 RXEN VDD VSS rx
Xrx2 S2 IN2 RXEN VDD VSS rx
Xctl CLK CLKREQ PD CLKI PDI PORN RXEN_D DRVEN_D PARK_D CLAMP_D RXEN PARK EN CLAMPP
+ VDDN1 VSSP1 VDDN2 VSSP2 VDD VSS pd_ctl
Xcore IN1 IN2 EN PARK CLAMPP D1 D2 VDDPA1 VSSPA1 VDDPA2 VSSPA2
+ VDD VDDN1 VSSP1 VDDN2 VSSP2 VSS core
Xcombiner D1 D2 OUT VSS combiner

* sequencer
* Its netlist comes with the bench: the RTL through d_cosim, or the gate netlist on the kit's
* cells where the supply current matters.
Xseq CLKI PDI PORN RXEN_D DRVEN_D PARK_D CLAMP_D CLKREQ VDD VSS wake_seq

* estimated wiring between the blocks
* Each pair's supply and ground strap runs about 100 um of wide top metal to the pins.
RPA1 VDDPA VDDPA1 20m
RPA2 VDDPA VDDPA2 20m
RGA1 VSSPA1 VSS 20m
RGA2 VSSPA2 VSS 20m
CWIN1 IN1 VSS 15f
CWIN2 IN2 VSS 15f
CWEN EN VSS 20f
CWPK PARK VSS 20f
CWCL CLAMPP VSS 20f
CWOUT OUT VSS 100f
.ends placo
