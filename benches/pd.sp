* pd: supply current in power-down after a rail ramp, clock running

.include ../circuits/placo.sp
.include ../benches/package.sp
.include ../build/seq/wake_seq.sp

* The rail ramps with PD high, so the power-on reset alone must leave both output devices off.
VDD vdd_pin 0 PWL(0 0 5n {vdd})
VDDPA vddpa_pin 0 PWL(0 0 5n {vdd})

RS1 s1src s1 50
RS2 s2src s2 50
VS1 s1src 0 PULSE(0 {vdd} 1n 50p 50p 575p 1.25n)
VS2 s2src 0 PULSE(0 {vdd} 1n 50p 50p 575p 1.25n)
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 50
VPD pdsrc 0 {vdd}
RPD pdsrc pd 50
VMODE modesrc 0 0
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

.tran 50p 200n

* supply current, early and late window
* The drains, DC blocks and switched rails still charge through leakage for microseconds after
* the ramp, and the current falls all the while, so the two windows sit early and the larger one
* is judged.
.meas tran ivdd_early AVG i(VDD) from=100n to=150n
.meas tran ivddpa_early AVG i(VDDPA) from=100n to=150n
.meas tran ivdd_late AVG i(VDD) from=150n to=200n
.meas tran ivddpa_late AVG i(VDDPA) from=150n to=200n
.meas tran idd_vdd_early_ua param='-ivdd_early*1e6'
.meas tran idd_vddpa_early_ua param='-ivddpa_early*1e6'
.meas tran idd_vdd_late_ua param='-ivdd_late*1e6'
.meas tran idd_vddpa_late_ua param='-ivddpa_late*1e6'
.meas tran idd_early_ua param='idd_vdd_early_ua+idd_vddpa_early_ua'
.meas tran idd_late_ua param='idd_vdd_late_ua+idd_vddpa_late_ua'
.meas tran idd_ua param='max(idd_early_ua,idd_late_ua)'
.meas tran idd_vdd_ua param='idd_late_ua > idd_early_ua ? idd_vdd_late_ua : idd_vdd_early_ua'
.meas tran idd_vddpa_ua param='idd_late_ua > idd_early_ua ? idd_vddpa_late_ua : idd_vddpa_early_ua'

* output gates
.meas tran gp1_v AVG par('v(xdut.xcore.gp1)-v(vss_die)') from=100n to=150n
.meas tran gn1_v AVG par('v(xdut.xcore.gn1)-v(vss_die)') from=100n to=150n
.meas tran gp2_v AVG par('v(xdut.xcore.gp2)-v(vss_die)') from=100n to=150n
.meas tran gn2_v AVG par('v(xdut.xcore.gn2)-v(vss_die)') from=100n to=150n

* receiver input gates with the phases running
.meas tran rx1_a_max_v MAX par('v(xdut.xrx1.a)-v(vss_die)') from=20n to=200n
.meas tran rx1_a_min_v MIN par('v(xdut.xrx1.a)-v(vss_die)') from=20n to=200n
.meas tran rx2_a_max_v MAX par('v(xdut.xrx2.a)-v(vss_die)') from=20n to=200n
.meas tran rx2_a_min_v MIN par('v(xdut.xrx2.a)-v(vss_die)') from=20n to=200n
.meas tran rx_in_high_margin_v param='vdd+0.1-max(rx1_a_max_v,rx2_a_max_v)'
.meas tran rx_in_low_margin_v param='min(rx1_a_min_v,rx2_a_min_v)+0.1'
.end
