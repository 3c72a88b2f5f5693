* por_dip: power-on reset through a dip to 0.5 V from the awake state, with the clock stopped

.include fixture.sp
.include ../../build/seq/wake_seq.sp

* The rail comes up in 1 ns as in the whole-circuit benches, and PD falls at 15 ns. Twelve clock
* periods wake the sequencer, then the clock stops, as it would with a failing supply. The rail
* falls to 0.5 V over 1 us, stays there for 2 us while PD rises, and comes back over 1 us. Without
* a clock the sequencer cannot enter sleep by itself, so only the reset can clear its flip-flops.
VDD vdd_pin 0 PWL(0 0 1n {vdd} 0.2u {vdd} 1.2u 0.5 3.2u 0.5 4.2u {vdd})
VDDPA vddpa_pin 0 PWL(0 0 1n {vdd} 0.2u {vdd} 1.2u 0.5 3.2u 0.5 4.2u {vdd})
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n 12)
RCLK clksrc clk 50
VPD pdsrc 0 PWL(0 {vdd} 15n {vdd} 15.05n 0 2.2u 0 2.2005u {vdd})
RPD pdsrc pd 50

XDUT pd clk vdd_pin vddpa_pin 0 por_fixture

* The reset's detectors carry tens of nanoamps and cross their inverters slowly. Without some
* capacitance on every node ngspice's gear steps collapse there (timestep too small) in about one
* run of twenty, so 1 fF is added to each, far below any wiring. With the default truncation
* tolerance one step of a few hundred nanoseconds can span PORN's release and land a flip-flop in
* its other state, so trtol is 1.
.option cshunt=1e-15 trtol=1
.tran 20n 6u

* PORN's release on the 1 ns ramp
.meas tran release_s when v(xdut.porn)={vdd/2} rise=1
.meas tran release_ns param='release_s*1e9'

* awake before the dip: drivers powered, clamps released
.meas tran awake_drv_v find v(xdut.drven_d) at=0.15u
.meas tran awake_clamp_v find v(xdut.clamp_d) at=0.15u
.meas tran awake_vdd_v find v(vdd_pin) at=0.15u
.meas tran awake_dev_v param='max(abs(awake_vdd_v-awake_drv_v),abs(awake_clamp_v))'

* every flip-flop's slave node, which reset leaves low in each of them
* The preset registers (clamp, the parks and the PD synchroniser) are stored inverted in the gate
* netlist, so their reset value is a low node too.
.meas tran q_awake find v(xdut.xseq.xawake__dff_nn0_.net5) at=5.9u
.meas tran q_clamp find v(xdut.xseq.xclamp__dffe_pn1p_.net5) at=5.9u
.meas tran q_drv_en find v(xdut.xseq.xdrv_en__dffe_pn0p_.net5) at=5.9u
.meas tran q_mode_meta find v(xdut.xseq.xmode_meta__dff_pn0_.net5) at=5.9u
.meas tran q_mode_sync find v(xdut.xseq.xmode_sync__dff_pn0_.net5) at=5.9u
.meas tran q_park1 find v(xdut.xseq.xpark1__dffe_pp1p_.net5) at=5.9u
.meas tran q_park2 find v(xdut.xseq.xpark2__dff_pp1_.net5) at=5.9u
.meas tran q_park_meta find v(xdut.xseq.xpark_meta__dff_pn1_.net5) at=5.9u
.meas tran q_park_sync find v(xdut.xseq.xpark_sync__dff_pn1_.net5) at=5.9u
.meas tran q_pd_meta find v(xdut.xseq.xpd_meta__dff_pp1_.net5) at=5.9u
.meas tran q_pd_sync find v(xdut.xseq.xpd_sync__dff_pp1_.net5) at=5.9u
.meas tran q_rx_en1 find v(xdut.xseq.xrx_en1__dffe_pn0p_.net5) at=5.9u
.meas tran q_rx_en2 find v(xdut.xseq.xrx_en2__dffe_pn0p_.net5) at=5.9u
.meas tran q_state_0 find v(xdut.xseq.xstate_0___dffe_pn0p_.net5) at=5.9u
.meas tran q_state_1 find v(xdut.xseq.xstate_1___dffe_pn0p_.net5) at=5.9u
.meas tran q_state_2 find v(xdut.xseq.xstate_2___dffe_pn0p_.net5) at=5.9u
.meas tran flop_dev_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(q_awake),abs(q_clamp)),abs(q_drv_en)),abs(q_mode_meta)),abs(q_mode_sync)),abs(q_park1)),abs(q_park2)),abs(q_park_meta)),abs(q_park_sync)),abs(q_pd_meta)),abs(q_pd_sync)),abs(q_rx_en1)),abs(q_rx_en2)),abs(q_state_0)),abs(q_state_1)),abs(q_state_2))'

* output gates against their clamped levels
.meas tran vddpa_v find v(vddpa_pin) at=5.9u
.meas tran gp1_v find v(xdut.xcore.gp1) at=5.9u
.meas tran gp2_v find v(xdut.xcore.gp2) at=5.9u
.meas tran gn1_v find v(xdut.xcore.gn1) at=5.9u
.meas tran gn2_v find v(xdut.xcore.gn2) at=5.9u
.meas tran gate_dev_v param='max(max(abs(vddpa_v-gp1_v),abs(vddpa_v-gp2_v)),max(abs(gn1_v),abs(gn2_v)))'
.end
