* wake: PD falling to output within 1 dB, whole amplifier with the sequencer

.include ../circuits/placo.sp
.include ../benches/package.sp
.include ../circuits/wake_seq_cosim.sp
.include ../build/stimuli/wake.sp

* rails, ramped so the power-on reset acts
VDD vdd_pin 0 PWL(0 0 1n {vdd})
VDDPA vddpa_pin 0 PWL(0 0 1n {vdd})

* phases, clock, PD and MODE through 50 ohm
RS1 s1src s1 50
RS2 s2src s2 50
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 50
* PD falls 0.5 ns before a rising CLK edge. The row wake_late_phase moves the fall to 22.9n,
* 0.1 ns before CLK falls. At slow_cold the clock request then reaches pd_ctl's clock NAND
* just after CLK is low again, and the sequencer waits 2.6 ns for its first edge, the slowest
* phase. A fall 125 ps earlier still lets a runt first clock pulse through.
.param pd_fall=20n
VPD pdsrc 0 PWL(0 {vdd} {pd_fall} {vdd} {pd_fall+50p} 0)
RPD pdsrc pd 50
VMODE modesrc 0 0
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

* The step is capped at 3 ps. With a 2 ps cap the figures moved by at most 0.005 dB, 0.02 points,
* 0.02 ps and 0.2 mV in 15 to 30% more time, and a 5 ps cap cost more in rejected steps than it
* saved.
.tran 2p 85n 0 3p
.control
save v(out) v(pd) v(vdd_pin) i(vddpa) v(xdut.d1) v(xdut.d2) v(vss_die)
run
wrdata wake.txt v(out) v(pd) v(vdd_pin) i(vddpa) v(xdut.d1,vss_die) v(xdut.d2,vss_die)
.endc
.end
