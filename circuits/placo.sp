* placo: receivers, core, combiner and the wake-up sequencer

.subckt placo S1 S2 PD CLK OUT VDD VDDPA VSS
Xrx1 S1 IN1 RXEN VDD VSS rx
Xrx2 S2 IN2 RXEN VDD VSS rx
Xctl CLK PD CLKI PDI PORN RXEN_D DRVEN_D PARK_D CLAMP_D RXEN PARK EN CLAMPP
+ VDDN1 VSSP1 VDDN2 VSSP2 VDD VSS pd_ctl
Xcore IN1 IN2 EN PARK CLAMPP D1 D2 VDDPA1 VSSPA1 VDDPA2 VSSPA2
+ VDD VDDN1 VSSP1 VDDN2 VSSP2 VSS core
Xcombiner D1 D2 OUT VSS combiner

* sequencer
* The bridges switch at half the rail with 20 ps delays and 50 ps edges, so the timing that
* reaches the transistor buffers is not the simulator's 1 ns default.
Aseq_in [CLKI PDI PORN] [seq_clk seq_pd seq_por_n] placo_seq_in
Aseq [seq_clk seq_pd seq_por_n] [seq_rx_en seq_drv_en seq_park seq_clamp] placo_wake_seq
Aseq_out [seq_rx_en seq_drv_en seq_park seq_clamp] [RXEN_D DRVEN_D PARK_D CLAMP_D] placo_seq_out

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

.model placo_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model placo_wake_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=10p
.model placo_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
