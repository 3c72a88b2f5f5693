* rxstart: receiver start-up from EN rising, input node at either rail

* Supply and release
VDD vdd 0 {vdd}
VEN en 0 PULSE(0 {vdd} 100p 40p 40p 1 2)

* 800 MHz phase input, both polarities, 50 ohm sources
* Each power-up state of A is paired with the input level that holds it
* furthest from the trip point (A at VDD with IN low, A at VSS with IN high).
* The two other pairings are run as well. The inputs hold their level until
* 60 ps after EN is up, so each receiver is released from that state and not
* from a node that an input edge has already kicked past the rail.
VINP srcp 0 PULSE(0 {vdd} 200p 40p 40p 585p 1250p)
VINN srcn 0 PULSE({vdd} 0 200p 40p 40p 585p 1250p)
RSHP srcp inp 50
RSHN srcn inn 50
RSLP srcp inp2 50
RSLN srcn inn2 50

* Receivers
XHIGH inp outh en vdd 0 rx
XLOW inn outl en vdd 0 rx
XHIGH2 inn2 outh2 en vdd 0 rx
XLOW2 inp2 outl2 en vdd 0 rx
.ic v(xhigh.a)={vdd} v(xhigh2.a)={vdd} v(xlow.a)=0 v(xlow2.a)=0

* Held disabled: input static on its own supply for the power-down current,
* input running for the swing at A
VDDOFF vddoff 0 {vdd}
RSOFF 0 inoff 50
XOFF inoff outoff 0 vddoff 0 rx
RSRUN srcp inrun 50
XRUN inrun outrun 0 vdd 0 rx

* Each receiver drives the driver's stage 1 as built, with its wiring
.include drv_input.sp
XLH outh vdd 0 drv_input
XLL outl vdd 0 drv_input
XLH2 outh2 vdd 0 drv_input
XLL2 outl2 vdd 0 drv_input

.control
save v(en) v(vdd) v(inp) v(outh) v(outl) v(outh2) v(outl2) i(vddoff) v(xrun.a)
tran 2p 40n
let period = 1.25n
let half = v(vdd)[0] / 2
let tstop = 40n
meas tran trelease when v(en)=$&half rise=1 > /dev/null

* Every OUT cycle from each rising edge is judged, with duty = high / period.
* Start-up is the rising edge that opens the run of good cycles that lasts to
* the end. A receiver that never toggles, or that is still bad at the end,
* gets the whole span.
let start_worst = 0
let duty_worst = 50
foreach out outh outl outh2 outl2
  let rises = vector(64) * 0
  let falls = vector(64) * 0
  let count = 0

  * Count the rising edges first, so that no measure runs past the last one.
  let high = v($out) gt half
  let last = length(high) - 1
  let steps = high[1,last] - high[0,last-1]
  let ups = steps gt 0
  let nrise = floor(mean(ups) * length(ups) + 0.5)
  if high[last] > 0.5
    let nrise = nrise - 1
  end

  let k = 1
  repeat 64
    if k <= nrise
      let tr = -1
      let tf = -1
      meas tran tr when v($out)=$&half rise=$&k > /dev/null
      meas tran tf when v($out)=$&half fall=1 from=$&tr > /dev/null
      if tr > 0 & tf > tr
        let rises[count] = tr
        let falls[count] = tf
        let count = count + 1
      end
    end
    let k = k + 1
  end

  let start = tstop - trelease
  let duty_end = 0
  if count > 5
    let ok = 1
    let j = count - 2
    repeat 64
      if j >= 0
        let cycle = rises[j+1] - rises[j]
        let duty = 100 * (falls[j] - rises[j]) / cycle
        if ok = 1
          if duty >= 40 & duty <= 60 & cycle > 0.8*period & cycle < 1.2*period
            let start = rises[j] - trelease
          else
            let ok = 0
          end
        end
        if j >= count - 5
          let duty_end = duty_end + duty / 4
        end
        let j = j - 1
      end
    end
    if rises[count-1] < tstop - 2*period
      let start = tstop - trelease
    end
  end
  echo $out start $&start duty $&duty_end
  if start > start_worst
    let start_worst = start
  end
  if abs(duty_end - 50) > abs(duty_worst - 50)
    let duty_worst = duty_end
  end
end

let start_ns = start_worst * 1e9
echo "start_ns = $&start_ns"
echo "duty_pct = $&duty_worst"

* Delay of a settled receiver, pin to pin, mean of both edges
meas tran tin_rise when v(inp)=$&half rise=1 from=35n > /dev/null
meas tran tout_rise when v(outh)=$&half rise=1 from=$&tin_rise > /dev/null
meas tran tin_fall when v(inp)=$&half fall=1 from=35n > /dev/null
meas tran tout_fall when v(outh)=$&half fall=1 from=$&tin_fall > /dev/null
let delay_ps = 1e12 * (tout_rise - tin_rise + tout_fall - tin_fall) / 2
echo "delay_ps = $&delay_ps"

* Disabled receivers
* A is the gate of thin-oxide devices, so with the input running it must stay
* within 0.1 V of either rail.
meas tran iavg_off avg i(vddoff) from=30n to=40n > /dev/null
meas tran a_high max v(xrun.a) from=10n to=40n > /dev/null
meas tran a_low min v(xrun.a) from=10n to=40n > /dev/null
let ioff_ua = -1e6 * iavg_off
let high_margin = v(vdd)[0] + 0.1 - a_high
let low_margin = a_low + 0.1
echo "ioff_ua = $&ioff_ua"
echo "a_sleep_max_v = $&a_high"
echo "a_sleep_min_v = $&a_low"
echo "rx_in_high_margin_v = $&high_margin"
echo "rx_in_low_margin_v = $&low_margin"
.endc

.end
