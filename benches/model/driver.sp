* driver: jitter added by the driver chains of branch 1, from .noise at mid-swing over the edge slope

* supplies
VPA1 vddpa1 0 {vdd}
VGA1 vsspa1 0 0
VPA2 vddpa2 0 {vdd}
VGA2 vsspa2 0 0
VDRV vdd 0 {vdd}
VRX vrx 0 {vdd}

* controls as the sequencer sets them while running
VEN en 0 {vdd}
VPARK park 0 0
VCLAMP clampp 0 0
VHON hon 0 0
VFON fon 0 {vdd}

* receiver stand-ins: last inverter of rx fed from 50 ohm with 40 ps edges
VSRC src 0 PWL(0 0 0.585n 0 0.625n {vdd} 1.21n {vdd} 1.25n 0) r=0 td=0.2n
RSRC1 src sin1 50
XRXN1 rx1 sin1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRXP1 rx1 sin1 vrx vrx sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
RSRC2 src sin2 50
XRXN2 in2 sin2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRXP2 in2 sin2 vrx vrx sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* branch 1 input, switched or biased
* The transient drives IN1 from the stand-in. For the sweeps and .noise the stand-in is cut off
* and IN1 is held by the ideal source VBIAS, so only the driver chains make noise. Every link
* that is switched here is noiseless.
RLINK rx1 in1 1m noisy=0
VBIAS bias 0 dc 0 ac 1
VTRIM trim bias 0
RBIAS trim in1 1T noisy=0

* driver switches and decoupling as in pd_ctl
XHDR1 vddn1 hon vdd vdd sg13_lv_pmos w=138u l=0.2u ng=12 as=29.67p ad=26.22p ps=166.16u pd=142.56u
XFTR1 vssp1 fon 0 0 sg13_lv_nmos w=45.99u l=0.13u ng=6 as=11.0376p ad=8.7381p ps=64.2u pd=48.27u
XCDN1A vddn1 0 cap_cmim w=66u l=66u
XCDN1B vddn1 0 cap_cmim w=66u l=66u
XCDN1C vddn1 0 cap_cmim w=66u l=66u
XCDP1A vdd vssp1 cap_cmim w=66u l=66u
XCDP1B vdd vssp1 cap_cmim w=66u l=66u
XCDP1C vdd vssp1 cap_cmim w=66u l=66u

* rail holds for the sweeps and .noise
* A chain held at mid-swing draws its crowbar current through the switch, and the drop feeds
* back into the trip points: through the switches, the GP1 sweep at typ is bistable from 0.581 V
* to beyond 0.591 V of input and never passes mid-swing. In operation the decoupling holds the
* rail over an edge, so the rails of branch 1 are held at their running averages from the
* transient instead, through 1e-9 ohm. Even 1 mohm left the loop gain above one at fast_hot.
* The switches' own noise is left out with them.
VHOLDN holdn 0 {vdd}
RHOLDN holdn vddn1 1T noisy=0
VHOLDP holdp 0 0
RHOLDP holdp vssp1 1T noisy=0

XHDR2 vddn2 hon vdd vdd sg13_lv_pmos w=138u l=0.2u ng=12 as=29.67p ad=26.22p ps=166.16u pd=142.56u
XFTR2 vssp2 fon 0 0 sg13_lv_nmos w=45.99u l=0.13u ng=6 as=11.0376p ad=8.7381p ps=64.2u pd=48.27u
XCDN2A vddn2 0 cap_cmim w=66u l=66u
XCDN2B vddn2 0 cap_cmim w=66u l=66u
XCDN2C vddn2 0 cap_cmim w=66u l=66u
XCDP2A vdd vssp2 cap_cmim w=66u l=66u
XCDP2B vdd vssp2 cap_cmim w=66u l=66u
XCDP2C vdd vssp2 cap_cmim w=66u l=66u

XDUT in1 in2 en park park clampp d1 d2 vddpa1 vsspa1 vddpa2 vsspa2 vdd vddn1 vssp1 vddn2 vssp2 0 core

* combiner stand-ins: DC-blocked 40 ohm
XCBLK1 d1 dblk1 cap_cmim w=57.7u l=57.7u
RLOAD1 dblk1 0 40
XCBLK2 d2 dblk2 cap_cmim w=57.7u l=57.7u
RLOAD2 dblk2 0 40

* rsil check: the GN chain's stage-2 resistor alone, against 4kTR
ICHK 0 rchk 0 ac 1
XRCHK rchk 0 0 rsil w=0.5u l=7.94u b=0
BTEMP tdeg 0 v=temper

.control
set num_threads=1

* rsil check at zero current, over a flat band 1 MHz wide
op
set here = $curplot
setplot const
let vddv = {$here}.v(vdd)
let kelvin = {$here}.v(tdeg) + 273.15
let half = vddv / 2
set supply = "$&vddv"
alter ICHK dc = 1m
op
set here = $curplot
setplot const
let rsil_ohm = {$here}.v(rchk) / 1m
alter ICHK dc = 0
noise v(rchk) ICHK lin 2 1e6 2e6
set here = $curplot
setplot const
let rsil_noise_ratio = {$here}.onoise_total / sqrt(4 * boltz * kelvin * rsil_ohm * 1e6)

* slopes at mid-swing and rail averages, fourth period
tran 1p 5n
let slope_in = deriv(v(in1))
let slope_gp = deriv(v(xdut.gp1))
let slope_gn = deriv(v(xdut.gn1))
foreach node in gp gn
  let s_rise_{$node} = 0
  let s_fall_{$node} = 0
end
let vddn_avg = -1
let vssp_avg = -1
meas tran s_rise_in find slope_in when v(in1)=$&half rise=1 td=3.75n > /dev/null
meas tran s_fall_in find slope_in when v(in1)=$&half fall=1 td=3.75n > /dev/null
foreach node gp gn
  meas tran s_rise_{$node} find slope_{$node} when v(xdut.{$node}1)=$&half rise=1 td=3.75n > /dev/null
  meas tran s_fall_{$node} find slope_{$node} when v(xdut.{$node}1)=$&half fall=1 td=3.75n > /dev/null
end
meas tran vddn_avg avg v(vddn1) from=3.75n to=5n > /dev/null
meas tran vssp_avg avg v(vssp1) from=3.75n to=5n > /dev/null
set here = $curplot
setplot const
foreach node in gp gn
  let missing = {$here}.s_rise_{$node} le 0 or {$here}.s_fall_{$node} ge 0
  if missing
    echo "error: no edge at mid-swing on $node"
    quit 1
  end
  let slope_{$node}_rise_v_per_ps = {$here}.s_rise_{$node} * 1e-12
  let slope_{$node}_fall_v_per_ps = -{$here}.s_fall_{$node} * 1e-12
end
let missing = {$here}.vddn_avg le 0 or {$here}.vssp_avg le 0
if missing
  echo "error: no rail average"
  quit 1
end
let vddn1_avg_v = {$here}.vddn_avg
let vssp1_avg_v = {$here}.vssp_avg

* static bias, rails held
alter RLINK = 1T
alter RBIAS = 1m
alter RHOLDN = 1e-9
alter RHOLDP = 1e-9
alter VHOLDN dc = vddn1_avg_v
alter VHOLDP dc = vssp1_avg_v

foreach node gp gn

  * input level for mid-swing, coarse sweep then three trims around it
  * The trims sweep VTRIM, whose values stay below 5 mV, because meas keeps only seven digits
  * and the chain's static gain is about 1e6.
  alter VTRIM dc = 0
  dc VBIAS 0 $supply 5m
  let level = -1
  meas dc level when v(xdut.{$node}1)=$&half cross=1 > /dev/null
  set here = $curplot
  setplot const
  let vin_{$node}_v = {$here}.level
  let missing = vin_{$node}_v le 0
  if missing
    echo "error: the $node sweep has no mid-swing point"
    quit 1
  end
  alter VBIAS dc = vin_{$node}_v
  let trim = 0
  set span = 5m
  foreach step 20u 80n 0.4n
    let from = trim - $span
    let to = trim + $span
    dc VTRIM $&from $&to $step
    let trim = 1
    meas dc trim when v(xdut.{$node}1)=$&half cross=1 > /dev/null
    set here = $curplot
    setplot const
    let trim = {$here}.trim
    let missing = abs(trim) ge 5m
    if missing
      echo "error: the $node trim at $step has no mid-swing point"
      quit 1
    end
    alter VTRIM dc = trim
    set span = $step
  end
  let vin_{$node}_v = vin_{$node}_v + trim
  op
  set here = $curplot
  setplot const
  let {$node}_bias_offset_uv = ({$here}.v(xdut.{$node}1) - half) * 1e6
  let missing = abs({$node}_bias_offset_uv) gt 10e3
  if missing
    echo "error: $node is more than 10 mV off mid-swing"
    quit 1
  end

  * noise, 100 kHz to 10 GHz
  * Below 100 kHz the noise is slow wander of the carrier phase rather than edge jitter. Above
  * 10 GHz the gain-limited noise below would add less than 2% at typ.
  noise v(xdut.{$node}1) VBIAS dec 20 100k 10G
  set here = $curplot
  setplot previous
  set spectra = $curplot
  setplot const
  let vnoise_{$node}_linear_v = {$here}.onoise_total
  let missing = not (vnoise_{$node}_linear_v gt 0)
  if missing
    echo "error: the $node noise is not positive"
    quit 1
  end

  * gain limit
  * Held at mid-swing the chain has its full static gain, 118 to 133 dB over the corners, and its
  * output noise integrates to tens of volts. A switching chain steepens an edge only by the
  * ratio of its output and input slopes, so the gain is capped at that ratio: at each frequency
  * we take the smaller of the output noise and the input-referred noise times the ratio. Later
  * stages then count only through the static gain in front of them, so their share is
  * understated. GP and GN rise when IN1 falls, and the edge with the larger jitter is kept.
  let out = {$spectra}.onoise_spectrum * {$spectra}.onoise_spectrum
  let in = {$spectra}.inoise_spectrum * {$spectra}.inoise_spectrum
  let freq = real({$spectra}.frequency)
  let gain_{$node}_db = 20 * log10({$spectra}.onoise_spectrum[0] / {$spectra}.inoise_spectrum[0])
  let last = length(freq) - 1
  let prior = last - 1
  let width = freq[1,$&last] - freq[0,$&prior]

  let slope = slope_{$node}_rise_v_per_ps
  let ratio = slope / slope_in_fall_v_per_ps
  let limited = (out + ratio^2 * in - abs(out - ratio^2 * in)) / 2
  let area = mean((limited[1,$&last] + limited[0,$&prior]) / 2 * width) * last
  let vnoise_{$node}_uv = sqrt(area) * 1e6
  let slope_{$node}_v_per_ps = slope
  let jitter_{$node}_estimate_fs = vnoise_{$node}_uv / slope * 1e-3

  let slope = slope_{$node}_fall_v_per_ps
  let ratio = slope / slope_in_rise_v_per_ps
  let limited = (out + ratio^2 * in - abs(out - ratio^2 * in)) / 2
  let area = mean((limited[1,$&last] + limited[0,$&prior]) / 2 * width) * last
  let jitter = sqrt(area) / slope * 1e3
  let larger = jitter gt jitter_{$node}_estimate_fs
  if larger
    let vnoise_{$node}_uv = sqrt(area) * 1e6
    let slope_{$node}_v_per_ps = slope
    let jitter_{$node}_estimate_fs = jitter
  end
end

let jitter_estimate_fs = sqrt(jitter_gp_estimate_fs^2 + jitter_gn_estimate_fs^2)
print rsil_ohm rsil_noise_ratio vddn1_avg_v vssp1_avg_v
print slope_in_rise_v_per_ps slope_in_fall_v_per_ps
foreach node gp gn
  print vin_{$node}_v {$node}_bias_offset_uv gain_{$node}_db vnoise_{$node}_linear_v
  print slope_{$node}_rise_v_per_ps slope_{$node}_fall_v_per_ps
  print vnoise_{$node}_uv slope_{$node}_v_per_ps jitter_{$node}_estimate_fs
end
print jitter_estimate_fs
.endc

.end
