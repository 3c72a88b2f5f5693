* combiner small-signal test, 800 MHz, theta = 0, 60 and 90 degrees

* Zm, Z0, Bc and the drain capacitance the combiner was designed for
.include model/combiner_design.sp
.param cd = {cd_design}

* theta = 0
V1_0 d1_0 0 AC 1 0
V2_0 d2_0 0 AC 1 0
X0 d1_0 d2_0 out_0 0 combiner
* pa_stage stand-in, its own drain capacitance
CD1_0 d1_0 0 {cd}
CD2_0 d2_0 0 {cd}
RL_0 out_0 0 50

* theta = 60
V1_60 d1_60 0 AC 1 60
V2_60 d2_60 0 AC 1 -60
X60 d1_60 d2_60 out_60 0 combiner
* pa_stage stand-in, its own drain capacitance
CD1_60 d1_60 0 {cd}
CD2_60 d2_60 0 {cd}
RL_60 out_60 0 50

* theta = 90
V1_90 d1_90 0 AC 1 90
V2_90 d2_90 0 AC 1 -90
X90 d1_90 d2_90 out_90 0 combiner
* pa_stage stand-in, its own drain capacitance
CD1_90 d1_90 0 {cd}
CD2_90 d2_90 0 {cd}
RL_90 out_90 0 50

.control
set num_threads=1
ac lin 1 800e6 800e6

* ideal Chireix: lossless lines of Z0 into 50 ohm, each branch seeing Zm, +-jBc sized for 60 degrees
let zm = zm_design
let bc = bc_design
let zm_design_ohm = zm_design
let z0_design_ohm = z0_design
let bc_design_ms = 1e3 * bc_design
print zm_design_ohm z0_design_ohm bc_design_ms

let th = 0
let g1_0_ms = 1e3 * real(-i(v1_0) / v(d1_0))
let b1_0_ms = 1e3 * imag(-i(v1_0) / v(d1_0))
let g2_0_ms = 1e3 * real(-i(v2_0) / v(d2_0))
let b2_0_ms = 1e3 * imag(-i(v2_0) / v(d2_0))
let g1_0_ideal_ms = 1e3 * (1 + cos(2 * th)) / (2 * zm)
let b1_0_ideal_ms = 1e3 * (bc - sin(th) * cos(th) / zm)
let g2_0_ideal_ms = g1_0_ideal_ms
let b2_0_ideal_ms = -b1_0_ideal_ms
print g1_0_ms b1_0_ms g2_0_ms b2_0_ms
print g1_0_ideal_ms b1_0_ideal_ms g2_0_ideal_ms b2_0_ideal_ms

let th = pi/3
let g1_60_ms = 1e3 * real(-i(v1_60) / v(d1_60))
let b1_60_ms = 1e3 * imag(-i(v1_60) / v(d1_60))
let g2_60_ms = 1e3 * real(-i(v2_60) / v(d2_60))
let b2_60_ms = 1e3 * imag(-i(v2_60) / v(d2_60))
let g1_60_ideal_ms = 1e3 * (1 + cos(2 * th)) / (2 * zm)
let b1_60_ideal_ms = 1e3 * (bc - sin(th) * cos(th) / zm)
let g2_60_ideal_ms = g1_60_ideal_ms
let b2_60_ideal_ms = -b1_60_ideal_ms
print g1_60_ms b1_60_ms g2_60_ms b2_60_ms
print g1_60_ideal_ms b1_60_ideal_ms g2_60_ideal_ms b2_60_ideal_ms

let th = pi/2
let g1_90_ms = 1e3 * real(-i(v1_90) / v(d1_90))
let b1_90_ms = 1e3 * imag(-i(v1_90) / v(d1_90))
let g2_90_ms = 1e3 * real(-i(v2_90) / v(d2_90))
let b2_90_ms = 1e3 * imag(-i(v2_90) / v(d2_90))
let g1_90_ideal_ms = 1e3 * (1 + cos(2 * th)) / (2 * zm)
let b1_90_ideal_ms = 1e3 * (bc - sin(th) * cos(th) / zm)
let g2_90_ideal_ms = g1_90_ideal_ms
let b2_90_ideal_ms = -b1_90_ideal_ms
print g1_90_ms b1_90_ms g2_90_ms b2_90_ms
print g1_90_ideal_ms b1_90_ideal_ms g2_90_ideal_ms b2_90_ideal_ms

* output power, 0 over 60 degrees
let backoff60_db = 10 * log10(mag(v(out_0))^2 / mag(v(out_60))^2)
let backoff60_ideal_db = 10 * log10(1 / cos(pi/3)^2)
print backoff60_db backoff60_ideal_db
.endc

.end
