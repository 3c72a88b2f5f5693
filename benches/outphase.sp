* outphase: whole amplifier at 0 and then 60 degrees

.include ../circuits/placo.sp
.include ../benches/package.sp
.include ../circuits/wake_seq_cosim.sp
.include ../build/stimuli/outphase.sp

* rails, ramped so the power-on reset acts
VDD vdd_pin 0 PWL(0 0 1n {vdd})
VDDPA vddpa_pin 0 PWL(0 0 1n {vdd})

* phases, clock, PD and MODE through 50 ohm
RS1 s1src s1 50
RS2 s2src s2 50
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 50
VPD pdsrc 0 PWL(0 {vdd} 15n {vdd} 15.05n 0)
RPD pdsrc pd 50
VMODE modesrc 0 0
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

* The step is capped at 3 ps. With a 2 ps cap the figures moved by at most 0.005 dB, 0.02 points,
* 0.02 ps and 0.2 mV in 15 to 30% more time, and a 5 ps cap cost more in rejected steps than it
* saved.
.tran 2p 105n 0 3p
.control
save v(out) v(vddpa_pin) i(vddpa) v(vdd_pin) i(vdd) v(xdut.xcore.gp1) v(xdut.xcore.gn1) @r.xdut.rga1[i] @r.xdut.rpa1[i] v(xdut.xcore.gp2) v(xdut.xcore.gn2) @r.xdut.rga2[i] @r.xdut.rpa2[i] v(vss_die) v(xdut.vddpa1) v(xdut.vsspa1) v(xdut.vddpa2) v(xdut.vsspa2) v(vdd_die) v(pd) v(xdut.d1) v(xdut.d2)
run
wrdata outphase.txt v(out) v(vddpa_pin) i(vddpa) v(vdd_pin) i(vdd) v(xdut.xcore.gp1,vss_die) v(xdut.xcore.gn1,vss_die) @r.xdut.rga1[i] @r.xdut.rpa1[i] v(xdut.xcore.gp2,vss_die) v(xdut.xcore.gn2,vss_die) @r.xdut.rga2[i] @r.xdut.rpa2[i] v(xdut.vddpa1,xdut.vsspa1) v(xdut.vddpa2,xdut.vsspa2) v(vdd_die,vss_die) v(pd) v(xdut.d1,vss_die) v(xdut.d2,vss_die)
.endc
.end
