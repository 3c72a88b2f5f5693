* pa_decap_ac: supply impedance and ripple at the pairs with pa_decap behind the package

.include package.sp

* ideal supply at the pins
VPIN vddpa_pin 0 {vdd}
VDDPIN vdd_pin 0 {vdd}
XPKG vdd_pin vddpa_pin 0 vdd pin vss package
XDUT pin vddpa vss pa_decap

* pairs' current at 0 degrees, both branches in phase
* Half-sines of 37 mA peak at 800 MHz (12 mA average) and a 22 mA, 50 ps triangle at each
* PMOS turn-on for the drain charge. The AC unit current makes v(vddpa, vss) the impedance.
BPAIR vddpa vss I = 37m * max(sin(2 * pi * 800e6 * time), 0)
ISPIKE vddpa vss dc 0 ac 1 PULSE(0 22m 0 25p 25p 0 1.25n)

* DC load for the series array's resistance, off in the other analyses
ITEST vddpa vss dc 0

.control
set num_threads=1
save vddpa vss vddpa_pin pin

* series array
alter itest dc = 12.5m
op
let rseries_ohm = (v(pin) - v(vddpa)) / 12.5m
echo "rseries_ohm = $&rseries_ohm"
alter itest dc = 0

ac dec 200 50meg 5g
let z = mag(v(vddpa) - v(vss))
meas ac zmax_ohm max z
meas ac z800_ohm find z at=800e6
let zpeak = 0.999 * vecmax(z)
meas ac fpeak when z=zpeak rise=1 > /dev/null
let fpeak_mhz = fpeak / 1e6
echo "fpeak_mhz = $&fpeak_mhz"

* The pairs start at t = 0 from the idle rail, so the first nanoseconds hold the burst's step;
* the ripple is read over the last eight periods, after the ring has died away.
tran 1p 50n
let rail = v(vddpa) - v(vss)
meas tran rail_min min rail > /dev/null
meas tran ripple_low min rail from=40n to=50n > /dev/null
meas tran ripple_high max rail from=40n to=50n > /dev/null
meas tran supply find v(vddpa_pin) at=0 > /dev/null
let droop_mv = 1e3 * (supply - rail_min)
let ripple_mv = 1e3 * (ripple_high - ripple_low)
echo "droop_mv = $&droop_mv"
echo "ripple_mv = $&ripple_mv"

* ring after the burst's step
* A running mean over one 800 MHz period removes the ripple and leaves the rail's ring. Its time
* constant comes from the areas of two successive ring periods, between its zero crossings.
linearize rail
let samples = length(rail)
let span = floor(1.25n / (time[1] - time[0]) + 0.5)
let area = integ(rail)
let mean = (area[span, samples - 1] - area[0, samples - 1 - span]) / 1.25n
let ring = mean - mean[samples - 1 - span]
let ring_size = abs(ring)
let ring_time = time[span, samples - 1]
setscale ring_time
meas tran cross1 when ring=0 cross=1 > /dev/null
meas tran cross3 when ring=0 cross=3 > /dev/null
meas tran cross5 when ring=0 cross=5 > /dev/null
meas tran first integ ring_size from=cross1 to=cross3 > /dev/null
meas tran second integ ring_size from=cross3 to=cross5 > /dev/null
let ring_ns = 1e9 * (cross5 - cross1) / 2 / ln(first / second)
echo "ring_ns = $&ring_ns"
.endc

.end
