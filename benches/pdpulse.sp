* pdpulse: drain voltages and the restart for a 12 ns PD pulse at full output

.include ../circuits/placo.sp
.include ../benches/package.sp
.include ../circuits/wake_seq_cosim.sp
.include ../build/stimuli/pdentry.sp

VDD vdd_pin 0 PWL(0 0 1n {vdd})
VDDPA vddpa_pin 0 PWL(0 0 1n {vdd})

RS1 s1src s1 50
RS2 s2src s2 50
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 50
VPD pdsrc 0 PWL(0 {vdd} 15n {vdd} 15.05n 0 65n 0 65.05n {vdd} 77n {vdd} 77.05n 0)
RPD pdsrc pd 50
VMODE modesrc 0 0
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

* The step is capped at 3 ps. With a 2 ps cap the figures moved by at most 0.005 dB, 0.02 points,
* 0.02 ps and 0.2 mV in 15 to 30% more time, and a 5 ps cap cost more in rejected steps than it
* saved.
* The run ends 53 ns after PD falls. The output is within 1 dB about 36 ns after the fall at
* slow_cold, and within 0.03 dB of its level before the pulse over the last 8 periods, which
* set the final level.
.tran 2p 130n 0 3p
.control
save v(out) v(pd) v(vdd_pin) i(vddpa) v(xdut.d1) v(xdut.d2) v(vss_die)
run
wrdata pdpulse.txt v(out) v(pd) v(vdd_pin) i(vddpa) v(xdut.d1,vss_die) v(xdut.d2,vss_die)

* drains from just before the pulse to the end
let drain1 = v(xdut.d1) - v(vss_die)
let drain2 = v(xdut.d2) - v(vss_die)
meas tran d1max max drain1 from=64n to=130n
meas tran d2max max drain2 from=64n to=130n
meas tran d1min min drain1 from=64n to=130n
meas tran d2min min drain2 from=64n to=130n
let dmax_v = d1max
if d2max > d1max
  let dmax_v = d2max
end
let dmin_v = d1min
if d2min < d1min
  let dmin_v = d2min
end
echo "dmax_v = $&dmax_v"
echo "dmin_v = $&dmin_v"
.endc
.end
