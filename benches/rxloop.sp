* rxloop: phase margin of the receiver's bias loop

* We open the loop at the B end of the feedback resistor with Middlebrook's
* double injection, voltage in copy V and current in copy I. Both copies are
* built from the receiver's own subcircuits, and the 0 V probe keeps the bias.

VDD vdd 0 {vdd}

* Intact receiver, for the bias that both probed copies must keep
VSR srcr 0 0
RSR srcr inr 50
XREF inr outr vdd vdd 0 rx
XLDR outr vdd 0 drv_input

* Copy V
VSV srcv 0 0
RSV srcv inv 50
XINV inv av bv vdd enbv vdd 0 rx_input
VINJV bxv bv DC 0 AC 1
XFBV av bxv vdd enbv vdd 0 rx_feedback
XOUTV bv outv vdd 0 rx_output
XLDV outv vdd 0 drv_input

* Copy I
VSI srci 0 0
RSI srci ini 50
XINI ini ai bi vdd enbi vdd 0 rx_input
VINJI bxi bi DC 0 AC 0
IINJI 0 bxi DC 0 AC 1
XFBI ai bxi vdd enbi vdd 0 rx_feedback
XOUTI bi outi vdd 0 rx_output
XLDI outi vdd 0 drv_input

* Each receiver drives the driver's stage 1 as built, with its wiring
.include drv_input.sp

.control
save v(bv) v(bxv) i(vinji) v(av) v(ai) v(xref.a)
op
let bias_v = v(xref.a)
let bias_shift_mv = 1e3 * max(abs(v(av) - v(xref.a)), abs(v(ai) - v(xref.a)))
echo "bias_v = $&bias_v"
echo "bias_shift_mv = $&bias_shift_mv"
ac dec 40 1meg 100g

* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(B) / v(Rf end) and
* Ti = current into the B side / current into the resistor side.
let tv = -v(bv) / v(bxv)
let iy = i(vinji)
let ti = iy / (1 - iy)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = abs(loop)
let loop_deg = cph(loop) * 180 / pi
let dc_gain = loop_mag[0]
echo "dc_gain = $&dc_gain"

let ugf = -1
let phase_ugf = 0
meas ac ugf when loop_mag=1 fall=1 > /dev/null
meas ac phase_ugf find loop_deg at=$&ugf > /dev/null
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
