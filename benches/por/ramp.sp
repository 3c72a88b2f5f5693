* por_ramp: power-on reset on a 10 us rail ramp with the clock running and PD high

.include fixture.sp
.include ../../build/seq/wake_seq.sp

VDD vdd_pin 0 PWL(0 0 10u {vdd})
VDDPA vddpa_pin 0 PWL(0 0 10u {vdd})
* The clock runs at 10 MHz. At 200 MHz its edges cost ngspice about 150 CPU-seconds a microsecond
* with the gate netlist, and a single edge would upset a flip-flop that the reset let go early.
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 49.95n 100n)
RCLK clksrc clk 50
RPD vdd_pin pd 50

XDUT pd clk vdd_pin vddpa_pin 0 por_fixture

* The reset's detectors carry tens of nanoamps and cross their inverters slowly. Without some
* capacitance on every node ngspice's gear steps collapse there (timestep too small) in about one
* run of twenty, so 1 fF is added to each, far below any wiring. With the default truncation
* tolerance one step of a few hundred nanoseconds can span PORN's release and land a flip-flop in
* its other state, so trtol is 1.
.option cshunt=1e-15 trtol=1
.tran 10n 11u

* every flip-flop's slave node, which reset leaves low in each of them
* The preset registers (clamp, the parks and the PD synchroniser) are stored inverted in the gate
* netlist, so their reset value is a low node too.
.meas tran q_awake find v(xdut.xseq.xawake__dff_nn0_.net5) at=10.9u
.meas tran q_clamp find v(xdut.xseq.xclamp__dffe_pn1p_.net5) at=10.9u
.meas tran q_drv_en find v(xdut.xseq.xdrv_en__dffe_pn0p_.net5) at=10.9u
.meas tran q_mode_meta find v(xdut.xseq.xmode_meta__dff_pn0_.net5) at=10.9u
.meas tran q_mode_sync find v(xdut.xseq.xmode_sync__dff_pn0_.net5) at=10.9u
.meas tran q_park1 find v(xdut.xseq.xpark1__dffe_pp1p_.net5) at=10.9u
.meas tran q_park2 find v(xdut.xseq.xpark2__dff_pp1_.net5) at=10.9u
.meas tran q_park_meta find v(xdut.xseq.xpark_meta__dff_pn1_.net5) at=10.9u
.meas tran q_park_sync find v(xdut.xseq.xpark_sync__dff_pn1_.net5) at=10.9u
.meas tran q_pd_meta find v(xdut.xseq.xpd_meta__dff_pp1_.net5) at=10.9u
.meas tran q_pd_sync find v(xdut.xseq.xpd_sync__dff_pp1_.net5) at=10.9u
.meas tran q_rx_en1 find v(xdut.xseq.xrx_en1__dffe_pn0p_.net5) at=10.9u
.meas tran q_rx_en2 find v(xdut.xseq.xrx_en2__dffe_pn0p_.net5) at=10.9u
.meas tran q_state_0 find v(xdut.xseq.xstate_0___dffe_pn0p_.net5) at=10.9u
.meas tran q_state_1 find v(xdut.xseq.xstate_1___dffe_pn0p_.net5) at=10.9u
.meas tran q_state_2 find v(xdut.xseq.xstate_2___dffe_pn0p_.net5) at=10.9u
.meas tran flop_dev_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(q_awake),abs(q_clamp)),abs(q_drv_en)),abs(q_mode_meta)),abs(q_mode_sync)),abs(q_park1)),abs(q_park2)),abs(q_park_meta)),abs(q_park_sync)),abs(q_pd_meta)),abs(q_pd_sync)),abs(q_rx_en1)),abs(q_rx_en2)),abs(q_state_0)),abs(q_state_1)),abs(q_state_2))'

* output gates against their clamped levels
.meas tran vddpa_v find v(vddpa_pin) at=10.9u
.meas tran gp1_v find v(xdut.xcore.gp1) at=10.9u
.meas tran gp2_v find v(xdut.xcore.gp2) at=10.9u
.meas tran gn1_v find v(xdut.xcore.gn1) at=10.9u
.meas tran gn2_v find v(xdut.xcore.gn2) at=10.9u
.meas tran gate_dev_v param='max(max(abs(vddpa_v-gp1_v),abs(vddpa_v-gp2_v)),max(abs(gn1_v),abs(gn2_v)))'

* PORN's rise against the rail
Bhalf half 0 V=v(vdd_pin)/2
.meas tran release_v find v(vdd_pin) when v(xdut.porn)=v(half) rise=last
.end
