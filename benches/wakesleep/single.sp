* wakesleep single: single-branch mode woken from a long sleep, MODE toggled while awake, then sleep

.include ../../circuits/placo.sp
.include ../../benches/package.sp
.include ../../circuits/wake_seq_cosim.sp
.include ../../build/stimuli/single.sp

* rails up from the start
VDD vdd_pin 0 {vdd}
VDDPA vddpa_pin 0 {vdd}

* phases, clock, PD and MODE through 50 ohm
* Both phases run in phase, so branch 1 shows at its drain and at OUT as soon as it switches.
* MODE is high through the wake-up and falls while the amplifier runs, which must change
* nothing until PD rises.
RS1 s1src s1 50
RS2 s2src s2 50
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 50
VPD pdsrc 0 PWL(0 {vdd} 20n {vdd} 20.05n 0 85n 0 85.05n {vdd})
RPD pdsrc pd 50
VMODE modesrc 0 PWL(0 {vdd} 70n {vdd} 70.05n 0)
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

* long-sleep state, as in the wake deck
.ic v(xdut.d1)={sleep_d1} v(xdut.d2)={sleep_d2}
.ic v(xdut.vddn1)={sleep_vddn1} v(xdut.vddn2)={sleep_vddn2}
.ic v(xdut.vssp1)={sleep_vssp1} v(xdut.vssp2)={sleep_vssp2}
.ic v(xdut.xctl.pora)=0

.tran 2p 110n 0 3p

.control
save v(out) v(pd) v(mode) v(vdd_pin) i(vdd) v(vddpa_pin) i(vddpa) v(xdut.d1) v(xdut.d2) v(vss_die)
run
wrdata single.txt v(out) v(pd) v(mode) v(vdd_pin) i(vdd) v(vddpa_pin) i(vddpa) v(xdut.d1,vss_die) v(xdut.d2,vss_die)
.endc
.end
