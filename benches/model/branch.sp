* model branch: both branches of core at 800 MHz, edge delay and switching charge against the current at the edge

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
VSRC src0 0 PWL(0 0 0.585n 0 0.625n {vdd} 1.21n {vdd} 1.25n 0) r=0 td=0.2n
VHOLD src src0 0
RSRC1 src sin1 50
XRXN1 in1 sin1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRXP1 in1 sin1 vrx vrx sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
RSRC2 src sin2 50
XRXN2 in2 sin2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRXP2 in2 sin2 vrx vrx sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* driver switches and decoupling as in pd_ctl
VSH1 vdd hsrc1 0
XHDR1 vddn1 hon hsrc1 hsrc1 sg13_lv_pmos w=138u l=0.2u ng=12 as=29.67p ad=26.22p ps=166.16u pd=142.56u
VSF1 fsrc1 0 0
XFTR1 vssp1 fon fsrc1 0 sg13_lv_nmos w=45.99u l=0.13u ng=6 as=11.0376p ad=8.7381p ps=64.2u pd=48.27u
XCDN1A vddn1 0 cap_cmim w=66u l=66u
XCDN1B vddn1 0 cap_cmim w=66u l=66u
XCDN1C vddn1 0 cap_cmim w=66u l=66u
XCDP1A vdd vssp1 cap_cmim w=66u l=66u
XCDP1B vdd vssp1 cap_cmim w=66u l=66u
XCDP1C vdd vssp1 cap_cmim w=66u l=66u

VSH2 vdd hsrc2 0
XHDR2 vddn2 hon hsrc2 hsrc2 sg13_lv_pmos w=138u l=0.2u ng=12 as=29.67p ad=26.22p ps=166.16u pd=142.56u
VSF2 fsrc2 0 0
XFTR2 vssp2 fon fsrc2 0 sg13_lv_nmos w=45.99u l=0.13u ng=6 as=11.0376p ad=8.7381p ps=64.2u pd=48.27u
XCDN2A vddn2 0 cap_cmim w=66u l=66u
XCDN2B vddn2 0 cap_cmim w=66u l=66u
XCDN2C vddn2 0 cap_cmim w=66u l=66u
XCDP2A vdd vssp2 cap_cmim w=66u l=66u
XCDP2B vdd vssp2 cap_cmim w=66u l=66u
XCDP2C vdd vssp2 cap_cmim w=66u l=66u

XDUT in1 in2 en park park clampp d1 d2 vddpa1 vsspa1 vddpa2 vsspa2 vdd vddn1 vssp1 vddn2 vssp2 0 core

* load: a sine current drawn from each drain, peaking at the drain's rising edge
* At the edges the combiner's series and shunt inductors carry a current that hardly changes
* while the drain swings, so a current source stands for them. Its amplitude and phase are set
* between the runs below.
ILD1 d1 0 SIN(0 0 800meg 0 0 0)
ILD2 d2 0 SIN(0 0 800meg 0 0 0)

* capacitance that the combiner puts right at each drain (its spirals' substrate capacitance),
* which is switched with the drain. The model bench reads cdrain1 and cdrain2 from the
* combiner at this corner. They are taken out for Cd, because the combiner's admittance holds them.
CDR1 d1 0 {cdrain1}
CDR2 d2 0 {cdrain2}

* drain probes, idle while switching
IRON1 0 d1 0
IRON2 0 d2 0
VCD1 dcd1 0 PWL(0 0 0.2n 0 0.7n {vdd})
VCD2 dcd2 0 PWL(0 0 0.2n 0 0.7n {vdd})
RCD1 dcd1 d1 1T
RCD2 dcd2 d2 1T

.control
set num_threads=1

* At slow_cold the gmin steps to some of the operating points below need more Newton iterations
* each than ngspice's default. Without them a mismatch sample fell back to a transient operating
* point.
option itl2=500
save v(vdd) v(vddpa1) v(vddpa2) v(vsspa1) v(vsspa2) v(in1) v(in2) v(d1) v(d2) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2) i(VPA1) i(VPA2) i(VCD1) i(VCD2)

* Every analysis starts a new plot, and a vector lives in its own plot, so the values that
* carry from run to run are kept as strings.
set period = 1.25e-9
set amplitude = 12e-3
set from = 5n

* three runs: no load current, then the current peaking at the rising edge drawn and fed
foreach run 0 1 2
  if $run = 0
    set label = zero
  end
  if $run = 1
    set label = pos
    alter @ILD1[sin] = [ 0 $amplitude 800meg 0 0 $phase1 ]
    alter @ILD2[sin] = [ 0 $amplitude 800meg 0 0 $phase2 ]
  end
  if $run = 2
    set label = neg
    alter @ILD1[sin] = [ 0 -$amplitude 800meg 0 0 $phase1 ]
    alter @ILD2[sin] = [ 0 -$amplitude 800meg 0 0 $phase2 ]
  end
  tran 5p 9.2n

  meas tran vddv find v(vdd) at=1n > /dev/null
  let half = vddv / 2
  let period = $period
  foreach b 1 2
    let tin_r = 0
    let tin_f = 0
    let td_r = 0
    let td_f = 0
    meas tran tin_r when v(in$b)=$&half rise=1 td=$from > /dev/null
    meas tran tin_f when v(in$b)=$&half fall=1 td=$&tin_r > /dev/null
    meas tran td_r when v(d$b)=$&half rise=1 td=$&tin_r > /dev/null
    meas tran td_f when v(d$b)=$&half fall=1 td=$&tin_f > /dev/null
    if tin_r = 0 or tin_f = 0 or td_r = 0 or td_f = 0
      echo "Error: branch $b does not switch in run $label"
      quit 1
    end
    let rise{$b}_{$label}_ps = (td_r - tin_r) * 1e12
    let fall{$b}_{$label}_ps = (td_f - tin_f) * 1e12
    let delay{$b}_{$label}_ps = (rise{$b}_{$label}_ps + fall{$b}_{$label}_ps) / 2
    print delay{$b}_{$label}_ps rise{$b}_{$label}_ps fall{$b}_{$label}_ps

    * energy per cycle taken from the pair's supply and given to the load, over two whole
    * periods from a rising edge
    * meas clamps a window at the end of the run, which would leave a part period in it.
    let stop = td_r + 2 * period
    if stop > time[length(time) - 1]
      echo "Error: the run ends before two periods after the edge of branch $b in run $label"
      quit 1
    end
    meas tran ipa avg i(VPA$b) from=$&td_r to=$&stop > /dev/null
    let esupply{$b}_{$label}_fj = -ipa * vddv * period * 1e15
    let load = 0 * time
    if $run > 0
      let edge = $edges[$b]
      let load = $amplitude * cos(2 * pi * 800e6 * (time - edge))
      if $run = 2
        let load = -load
      end
    end
    let power = v(d$b) * load
    meas tran pload avg power from=$&td_r to=$&stop > /dev/null
    let eload{$b}_{$label}_fj = pload * period * 1e15
    print esupply{$b}_{$label}_fj eload{$b}_{$label}_fj

    if $run = 0
      * phase that puts the current's peak on the mean of the two edges, where the drain's
      * fundamental crosses zero rising, so the current is in quadrature with it
      let edge{$b} = (td_r + td_f - period / 2) / 2
      let phase{$b} = 90 - 360 * 800e6 * edge{$b}

      * gate levels at the middle of each drain plateau, for the static resistance below
      let mid_high = td_r + period / 4
      let mid_low = td_f + period / 4
      meas tran gp_low find v(xdut.gp$b) at=$&mid_high > /dev/null
      meas tran gn_high find v(xdut.gn$b) at=$&mid_low > /dev/null
      let gp{$b}_low_v = gp_low
      let gn{$b}_high_v = gn_high
      print gp{$b}_low_v gn{$b}_high_v
      let header_shift{$b} = vddv - gn_high
    else
      * current at the rising edge: the part of the load current in quadrature with the drain's
      * fundamental, leading it
      let omega = 2 * pi * 800e6
      let product = v(d$b) * cos(omega * time)
      meas tran vcos avg product from=$&td_r to=$&stop > /dev/null
      let product = v(d$b) * sin(omega * time)
      meas tran vsin avg product from=$&td_r to=$&stop > /dev/null
      let product = load * cos(omega * time)
      meas tran icos avg product from=$&td_r to=$&stop > /dev/null
      let product = load * sin(omega * time)
      meas tran isin avg product from=$&td_r to=$&stop > /dev/null
      let isw{$b}_{$label}_ma = 2e3 * (icos * vsin - isin * vcos) / sqrt(vcos^2 + vsin^2)
      print isw{$b}_{$label}_ma
    end
  end
  set supply = "$&vddv"
  if $run = 0
    set edges = ( "$&edge1" "$&edge2" )
    set phase1 = "$&phase1"
    set phase2 = "$&phase2"
    set gp_low1 = "$&gp1_low_v"
    set gp_low2 = "$&gp2_low_v"
    set header_shift1 = "$&header_shift1"
    set header_shift2 = "$&header_shift2"
  end
end
let vdd_v = $supply
let amplitude_ma = 1e3 * $amplitude
print vdd_v amplitude_ma

* on-resistance at 10 and 25 mA with the gates at the levels of the zero-current run
* It grows with the current, and the model takes it at each branch's own current.
alter @ILD1[sin] = [ 0 0 800meg 0 0 0 ]
alter @ILD2[sin] = [ 0 0 800meg 0 0 0 ]
alter VSH1 dc = $header_shift1
alter VSH2 dc = $header_shift2
alter VSF1 dc = $gp_low1
alter VSF2 dc = $gp_low2
foreach current 10 25
  alter VHOLD dc = $supply
  alter IRON1 dc = {$current}m
  alter IRON2 dc = {$current}m
  op
  let ron1_n_ohm = (v(d1) - v(vsspa1)) / {$current}m
  let ron2_n_ohm = (v(d2) - v(vsspa2)) / {$current}m
  set keep1 = "$&ron1_n_ohm"
  set keep2 = "$&ron2_n_ohm"

  alter VHOLD dc = 0
  alter IRON1 dc = -{$current}m
  alter IRON2 dc = -{$current}m
  op
  let ron1_p_ohm = (v(vddpa1) - v(d1)) / {$current}m
  let ron2_p_ohm = (v(vddpa2) - v(d2)) / {$current}m
  let ron1_n_ohm = $keep1
  let ron2_n_ohm = $keep2
  let ron1_{$current}ma_ohm = (ron1_n_ohm + ron1_p_ohm) / 2
  let ron2_{$current}ma_ohm = (ron2_n_ohm + ron2_p_ohm) / 2
  print ron1_{$current}ma_ohm ron1_n_ohm ron1_p_ohm ron2_{$current}ma_ohm ron2_n_ohm ron2_p_ohm
end

* parked NMOS, 10 mA each way
* A parked branch's chains are static, so its rails carry no droop and GN sits at VDD.
alter VSH1 dc = 0
alter VSH2 dc = 0
alter VHOLD dc = $supply
alter IRON1 dc = 10m
alter IRON2 dc = 10m
op
let rpark1_in_ohm = (v(d1) - v(vsspa1)) / 10m
let rpark2_in_ohm = (v(d2) - v(vsspa2)) / 10m
set keep1 = "$&rpark1_in_ohm"
set keep2 = "$&rpark2_in_ohm"
alter IRON1 dc = -10m
alter IRON2 dc = -10m
op
let rpark1_ohm = ($keep1 + (v(vsspa1) - v(d1)) / 10m) / 2
let rpark2_ohm = ($keep2 + (v(vsspa2) - v(d2)) / 10m) / 2
print rpark1_ohm rpark2_ohm
alter VHOLD dc = 0

* drain capacitance in sleep, as in the branch bench
alter VSH1 dc = 0
alter VSH2 dc = 0
alter VSF1 dc = 0
alter VSF2 dc = 0
alter IRON1 dc = 0
alter IRON2 dc = 0
alter VEN dc = 0
alter VPARK dc = $supply
alter VCLAMP dc = $supply
alter VHON dc = $supply
alter VFON dc = 0
alter RCD1 = 1m
alter RCD2 = 1m
alter CDR1 = 1e-21
alter CDR2 = 1e-21
tran 10p 6n
foreach b 1 2
  meas tran qcd integ i(VCD$b) from=0.1n to=6n > /dev/null
  let cd{$b}_pf = abs(qcd) / $supply * 1e12
  print cd{$b}_pf
end
.endc

.end
