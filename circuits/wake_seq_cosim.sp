* wake_seq: the sequencer's RTL in Icarus through d_cosim

* The bridges switch at half the rail with 20 ps delays and 50 ps edges, so the timing that
* reaches the transistor buffers is not the simulator's 1 ns default. The logic draws no
* supply current here; the pd bench runs the gate netlist instead.
.subckt wake_seq clk pd por_n mode rx_en1 rx_en2 drv_en park1 park2 clamp clk_req VDD VSS
Ain [clk pd por_n mode] [seq_clk seq_pd seq_por_n seq_mode] placo_seq_in
Aseq [seq_clk seq_pd seq_por_n seq_mode]
+ [seq_rx_en1 seq_rx_en2 seq_drv_en seq_park1 seq_park2 seq_clamp seq_clk_req] placo_wake_seq
Aout [seq_rx_en1 seq_rx_en2 seq_drv_en seq_park1 seq_park2 seq_clamp seq_clk_req]
+ [rx_en1 rx_en2 drv_en park1 park2 clamp clk_req] placo_seq_out
.ends wake_seq

.model placo_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model placo_wake_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=10p
.model placo_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
