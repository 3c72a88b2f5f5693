* modes: outphasing mode at 60 degrees, a sleep in which MODE rises, then the single-branch mode

.include ../circuits/placo.sp
.include ../benches/package.sp
.include ../circuits/wake_seq_cosim.sp
.include ../build/stimuli/modes.sp

* rails, ramped so the power-on reset acts
VDD vdd_pin 0 PWL(0 0 1n {vdd})
VDDPA vddpa_pin 0 PWL(0 0 1n {vdd})

* phases, clock, PD and MODE through 50 ohm
RS1 s1src s1 50
RS2 s2src s2 50
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 50
VPD pdsrc 0 PWL(0 {vdd} 15n {vdd} 15.05n 0 65n 0 65.05n {vdd} 90n {vdd} 90.05n 0)
RPD pdsrc pd 50
VMODE modesrc 0 PWL(0 0 75n 0 75.05n {vdd})
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

.tran 2p 140n 0 3p
.control
save v(out) v(pd) v(mode) v(vdd_pin) i(vdd) v(vddpa_pin) i(vddpa) v(xdut.d1) v(xdut.d2) v(vss_die)
run
wrdata modes.txt v(out) v(pd) v(mode) v(vdd_pin) i(vdd) v(vddpa_pin) i(vddpa) v(xdut.d1,vss_die) v(xdut.d2,vss_die)
.endc
.end
