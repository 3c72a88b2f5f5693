* wakesleep wake: PD falling to output within 1 dB, starting from the state of a long sleep

.include ../../circuits/placo.sp
.include ../../benches/package.sp
.include ../../circuits/wake_seq_cosim.sp
.include ../../build/stimuli/wake.sp

* rails up from the start
VDD vdd_pin 0 {vdd}
VDDPA vddpa_pin 0 {vdd}

* phases, clock, PD and MODE through 50 ohm, as in the outphase bench
RS1 s1src s1 50
RS2 s2src s2 50
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 50
* PD falls at pd_fall, which the bench sets: 20 ns is 0.5 ns before a rising CLK edge. At 22.9 ns,
* 0.1 ns before CLK falls, the clock request reaches pd_ctl's clock NAND at slow_cold just after
* CLK is low again, and the sequencer waits 2.6 ns for its first edge, the slowest phase. A fall
* 125 ps earlier still lets a runt first clock pulse through.
VPD pdsrc 0 PWL(0 {vdd} {pd_fall} {vdd} {pd_fall+50p} 0)
RPD pdsrc pd 50
VMODE modesrc 0 0
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

* long-sleep state
* The drains and switched rails start at the balance that the first deck found, the DC blocks
* charged to the drains by the operating point. The power-on reset node starts discharged, so
* the sequencer is reset into sleep at the first step, as it would have been long before.
.ic v(xdut.d1)={sleep_d1} v(xdut.d2)={sleep_d2}
.ic v(xdut.vddn1)={sleep_vddn1} v(xdut.vddn2)={sleep_vddn2}
.ic v(xdut.vssp1)={sleep_vssp1} v(xdut.vssp2)={sleep_vssp2}
.ic v(xdut.xctl.pora)=0

* The step is capped at 3 ps. With a 2 ps cap the figures moved by at most 0.005 dB, 0.02 points,
* 0.02 ps and 0.2 mV in 15 to 30% more time, and a 5 ps cap cost more in rejected steps than it
* saved.
.tran 2p 85n 0 3p

* The measurements sit in the control block: with .meas lines as well, ngspice in batch mode
* runs the transient a second time, and d_cosim cannot start Icarus again.
.control
save v(out) v(pd) v(vdd_pin) i(vddpa) v(xdut.d1) v(xdut.d2) v(vss_die)
run
wrdata wake.txt v(out) v(pd) v(vdd_pin) i(vddpa) v(xdut.d1,vss_die) v(xdut.d2,vss_die)

* starting state and the drains' extremes during the wake-up
let drain1 = v(xdut.d1) - v(vss_die)
let drain2 = v(xdut.d2) - v(vss_die)
meas tran rail_v FIND v(vdd_pin) AT=80n
meas tran start_d1_v FIND drain1 AT=1n
meas tran start_d2_v FIND drain2 AT=1n
meas tran wake_d1_max_v MAX drain1 from=20n to=85n
meas tran wake_d2_max_v MAX drain2 from=20n to=85n
meas tran wake_d1_min_v MIN drain1 from=20n to=85n
meas tran wake_d2_min_v MIN drain2 from=20n to=85n
let wake_dmax_v = (wake_d1_max_v + wake_d2_max_v + abs(wake_d1_max_v - wake_d2_max_v)) / 2
let wake_dmin_v = (wake_d1_min_v + wake_d2_min_v - abs(wake_d1_min_v - wake_d2_min_v)) / 2
let wake_high_margin_v = rail_v + 0.3 - wake_dmax_v
let wake_low_margin_v = wake_dmin_v + 0.3
echo "wake_dmax_v = $&wake_dmax_v"
echo "wake_dmin_v = $&wake_dmin_v"
echo "wake_high_margin_v = $&wake_high_margin_v"
echo "wake_low_margin_v = $&wake_low_margin_v"
.endc
.end
