* por_slow: power-on reset on a 1 ms rail ramp with the clock held, then a slow fall for the thresholds

.include fixture.sp
.include ../../build/seq/wake_seq.sp

* up over 1 ms, held, then down to 0.4 V over 0.5 ms
VDD vdd_pin 0 PWL(0 0 1m {vdd} 1.02m {vdd} 1.52m 0.4)
VDDPA vddpa_pin 0 PWL(0 0 1m {vdd} 1.02m {vdd} 1.52m 0.4)
RCLK 0 clk 50
RPD vdd_pin pd 50

XDUT pd clk vdd_pin vddpa_pin 0 por_fixture

* The reset's detectors carry tens of nanoamps and cross their inverters slowly, and ngspice's gear
* steps collapse there (timestep too small) without some capacitance on every node. On this ramp
* 1 fF was not enough at slow_cold, so 10 fF is added to each, which the 1 ms ramp does not feel.
* With the default truncation tolerance one step of a few hundred nanoseconds can span PORN's
* release and land a flip-flop in its other state, so trtol is 1.
.option cshunt=1e-14 trtol=1
.tran 2u 1.52m

* every flip-flop's slave node, which reset leaves low in each of them
* The preset registers (clamp, the parks and the PD synchroniser) are stored inverted in the gate
* netlist, so their reset value is a low node too.
.meas tran q_awake find v(xdut.xseq.xawake__dff_nn0_.net5) at=1.015m
.meas tran q_clamp find v(xdut.xseq.xclamp__dffe_pn1p_.net5) at=1.015m
.meas tran q_drv_en find v(xdut.xseq.xdrv_en__dffe_pn0p_.net5) at=1.015m
.meas tran q_mode_meta find v(xdut.xseq.xmode_meta__dff_pn0_.net5) at=1.015m
.meas tran q_mode_sync find v(xdut.xseq.xmode_sync__dff_pn0_.net5) at=1.015m
.meas tran q_park1 find v(xdut.xseq.xpark1__dffe_pp1p_.net5) at=1.015m
.meas tran q_park2 find v(xdut.xseq.xpark2__dff_pp1_.net5) at=1.015m
.meas tran q_park_meta find v(xdut.xseq.xpark_meta__dff_pn1_.net5) at=1.015m
.meas tran q_park_sync find v(xdut.xseq.xpark_sync__dff_pn1_.net5) at=1.015m
.meas tran q_pd_meta find v(xdut.xseq.xpd_meta__dff_pp1_.net5) at=1.015m
.meas tran q_pd_sync find v(xdut.xseq.xpd_sync__dff_pp1_.net5) at=1.015m
.meas tran q_rx_en1 find v(xdut.xseq.xrx_en1__dffe_pn0p_.net5) at=1.015m
.meas tran q_rx_en2 find v(xdut.xseq.xrx_en2__dffe_pn0p_.net5) at=1.015m
.meas tran q_state_0 find v(xdut.xseq.xstate_0___dffe_pn0p_.net5) at=1.015m
.meas tran q_state_1 find v(xdut.xseq.xstate_1___dffe_pn0p_.net5) at=1.015m
.meas tran q_state_2 find v(xdut.xseq.xstate_2___dffe_pn0p_.net5) at=1.015m
.meas tran flop_dev_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(q_awake),abs(q_clamp)),abs(q_drv_en)),abs(q_mode_meta)),abs(q_mode_sync)),abs(q_park1)),abs(q_park2)),abs(q_park_meta)),abs(q_park_sync)),abs(q_pd_meta)),abs(q_pd_sync)),abs(q_rx_en1)),abs(q_rx_en2)),abs(q_state_0)),abs(q_state_1)),abs(q_state_2))'

* output gates against their clamped levels
.meas tran vddpa_v find v(vddpa_pin) at=1.015m
.meas tran gp1_v find v(xdut.xcore.gp1) at=1.015m
.meas tran gp2_v find v(xdut.xcore.gp2) at=1.015m
.meas tran gn1_v find v(xdut.xcore.gn1) at=1.015m
.meas tran gn2_v find v(xdut.xcore.gn2) at=1.015m
.meas tran gate_dev_v param='max(max(abs(vddpa_v-gp1_v),abs(vddpa_v-gp2_v)),max(abs(gn1_v),abs(gn2_v)))'

* thresholds: the rail where PORN crosses half of it
Bhalf half 0 V=v(vdd_pin)/2
.meas tran rise_v find v(vdd_pin) when v(xdut.porn)=v(half) rise=last
.meas tran fall_v find v(vdd_pin) when v(xdut.porn)=v(half) fall=last
.meas tran hysteresis_v param='rise_v-fall_v'
.end
