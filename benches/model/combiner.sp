* model combiner: admittance matrix at the drains and transfer to the 50 ohm load, 800 MHz

* drive at D1, D2 held at AC ground
V11 d1_1 0 AC 1
V21 d2_1 0 AC 0
X1 d1_1 d2_1 out_1 0 combiner
RL1 out_1 0 50

* drive at D2, D1 held at AC ground
V12 d1_2 0 AC 0
V22 d2_2 0 AC 1
X2 d1_2 d2_2 out_2 0 combiner
RL2 out_2 0 50

.control
set num_threads=1
ac lin 1 800e6 800e6

* currents into the combiner; ngspice gives a source's current into its + node
let y11 = -i(v11)
let y21 = -i(v21)
let y12 = -i(v12)
let y22 = -i(v22)
let h1 = v(out_1)
let h2 = v(out_2)
let y11_re_ms = 1e3 * real(y11)
let y11_im_ms = 1e3 * imag(y11)
let y12_re_ms = 1e3 * real(y12)
let y12_im_ms = 1e3 * imag(y12)
let y21_re_ms = 1e3 * real(y21)
let y21_im_ms = 1e3 * imag(y21)
let y22_re_ms = 1e3 * real(y22)
let y22_im_ms = 1e3 * imag(y22)
let h1_re = real(h1)
let h1_im = imag(h1)
let h2_re = real(h2)
let h2_im = imag(h2)
print y11_re_ms y11_im_ms y12_re_ms y12_im_ms y21_re_ms y21_im_ms y22_re_ms y22_im_ms
print h1_re h1_im h2_re h2_im

* capacitance that each drain switches together with its own, read far above the carrier, where
* the spirals block: the drain-end substrate capacitance of the first spiral
ac lin 1 30e9 30e9
let cdrain1_pf = 1e12 * imag(-i(v11)) / (2 * pi * 30e9)
let cdrain2_pf = 1e12 * imag(-i(v22)) / (2 * pi * 30e9)
print cdrain1_pf cdrain2_pf
.endc

.end
