* pd: supply current in power-down after a rail ramp, clock running

.include ../circuits/placo.sp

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

XDUT s1 s2 pd clk out vdd_pin vddpa_pin 0 placo
RL out 0 50

.tran 10p 400n
.meas tran ivdd AVG i(VDD) from=300n to=400n
.meas tran ivddpa AVG i(VDDPA) from=300n to=400n
.meas tran idd_vdd_ua param='-ivdd*1e6'
.meas tran idd_vddpa_ua param='-ivddpa*1e6'
.meas tran idd_ua param='-(ivdd+ivddpa)*1e6'
.meas tran gp1_v AVG v(xdut.xcore.gp1) from=300n to=400n
.meas tran gn1_v AVG v(xdut.xcore.gn1) from=300n to=400n
.meas tran gp2_v AVG v(xdut.xcore.gp2) from=300n to=400n
.meas tran gn2_v AVG v(xdut.xcore.gn2) from=300n to=400n
.end
