* branch: both branches of core with their driver switches at 800 MHz, each into a DC-blocked 40 ohm load

* supplies
* Each pair has its own supply and ground source, which carry the currents of its PMOS (-i(VPA1))
* and NMOS (i(VGA1)).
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
* VHOLD is 0 while running. It lifts the source to vdd for the static measurements, where the
* source sits at its t = 0 level, so both inputs go low.
VSRC src0 0 PWL(0 0 0.585n 0 0.625n {vdd} 1.21n {vdd} 1.25n 0) r=0 td=0.2n
VHOLD src src0 0
RSRC1 src sin1 50
XRXN1 in1 sin1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRXP1 in1 sin1 vrx vrx sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
RSRC2 src sin2 50
XRXN2 in2 sin2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRXP2 in2 sin2 vrx vrx sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* driver switches and decoupling as in pd_ctl
* The 0 V sources at each header and footer give each branch's driver current. For the static
* Ron they move the switched rails, and so the static gate levels, to the levels measured.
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

* combiner stand-ins: DC-blocked 40 ohm, the shunt inductors stay in the combiner
XCBLK1 d1 dblk1 cap_cmim w=57.7u l=57.7u
RLOAD1 dblk1 0 40
XCBLK2 d2 dblk2 cap_cmim w=57.7u l=57.7u
RLOAD2 dblk2 0 40

* drain probes, idle while running
* IRON forces 10 mA for the on-resistance. VCD ramps the drain 0 to vdd for the charge-equivalent
* Cd once RCD is shorted and the load opened.
IRON1 0 d1 0
IRON2 0 d2 0
VCD1 dcd1 0 PWL(0 0 0.2n 0 0.7n {vdd})
VCD2 dcd2 0 PWL(0 0 0.2n 0 0.7n {vdd})
RCD1 dcd1 d1 1T
RCD2 dcd2 d2 1T

.control
set num_threads=1

* In sleep only the off devices hold the drains and the switched rails, and at slow_cold the gmin
* steps to that operating point need more Newton iterations each than ngspice's default. With the
* default, some mismatch samples fell back to a transient operating point whose leakage had not
* settled.
option itl2=500

* running, both branches in phase
save v(vdd) v(in1) v(in2) v(d1) v(d2) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2)
save v(vddn1) v(vssp1) v(vddn2) v(vssp2) v(vddpa1) v(vsspa1) v(vddpa2) v(vsspa2)
save i(VPA1) i(VGA1) i(VPA2) i(VGA2) i(VSH1) i(VSF1) i(VSH2) i(VSF2) i(VCD1) i(VCD2)
* The step is capped at 3 ps. A 1 ps cap gave the same dead times within 0.03 ps in twice the time.
* Measurements start at the first input edge after 7 ns, when the switched rails have settled and
* the dead times are within 0.1 ps of their final values, and span two periods.
tran 1p 10.3n 0 3p

meas tran vddv find v(vdd) at=1n > /dev/null
let half = vddv / 2
let lo = 0.2 * vddv
let hi = 0.8 * vddv
let period = 1.25e-9
set supply = "$&vddv"

foreach b 1 2
  meas tran tin_r{$b} when v(in$b)=$&half rise=1 td=7n > /dev/null
  let t_rise = tin_r{$b}
  meas tran tin_f{$b} when v(in$b)=$&half fall=1 td=$&t_rise > /dev/null
  let t_fall = tin_f{$b}
  let t_end = t_rise + 2 * period
  if t_end > time[length(time) - 1]
    echo "Error: the run ends before two periods after the input edge of branch $b"
    quit 1
  end

  * gate edges around one rising and one falling drain edge
  meas tran tgn_f{$b} when v(xdut.gn$b)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran tgp_f{$b} when v(xdut.gp$b)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran tgp_r{$b} when v(xdut.gp$b)=$&half rise=1 td=$&t_fall > /dev/null
  meas tran tgn_r{$b} when v(xdut.gn$b)=$&half rise=1 td=$&t_fall > /dev/null
  meas tran td_r{$b} when v(d$b)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran td_f{$b} when v(d$b)=$&half fall=1 td=$&t_fall > /dev/null
  let dead{$b}_rise_ps = (tgp_f{$b} - tgn_f{$b}) * 1e12
  let dead{$b}_fall_ps = (tgn_r{$b} - tgp_r{$b}) * 1e12
  let tpd{$b}_rise_ps = (td_r{$b} - tin_r{$b}) * 1e12
  let tpd{$b}_fall_ps = (td_f{$b} - tin_f{$b}) * 1e12
  let tpd{$b}_ps = (tpd{$b}_rise_ps + tpd{$b}_fall_ps) / 2
  let gp_fall = tgp_f{$b}
  let gp_rise = tgp_r{$b}
  let gn_fall = tgn_f{$b}
  let gn_rise = tgn_r{$b}

  * gate edges, 20 to 80 percent
  meas tran gpf80{$b} when v(xdut.gp$b)=$&hi fall=1 td=$&t_rise > /dev/null
  meas tran gpf20{$b} when v(xdut.gp$b)=$&lo fall=1 td=$&t_rise > /dev/null
  meas tran gnr20{$b} when v(xdut.gn$b)=$&lo rise=1 td=$&t_fall > /dev/null
  meas tran gnr80{$b} when v(xdut.gn$b)=$&hi rise=1 td=$&t_fall > /dev/null
  meas tran gpr20{$b} when v(xdut.gp$b)=$&lo rise=1 td=$&t_fall > /dev/null
  meas tran gpr80{$b} when v(xdut.gp$b)=$&hi rise=1 td=$&t_fall > /dev/null
  meas tran gnf80{$b} when v(xdut.gn$b)=$&hi fall=1 td=$&t_rise > /dev/null
  meas tran gnf20{$b} when v(xdut.gn$b)=$&lo fall=1 td=$&t_rise > /dev/null
  let gp{$b}_on_ps = (gpf20{$b} - gpf80{$b}) * 1e12
  let gn{$b}_on_ps = (gnr80{$b} - gnr20{$b}) * 1e12
  let gp{$b}_off_ps = (gpr80{$b} - gpr20{$b}) * 1e12
  let gn{$b}_off_ps = (gnf20{$b} - gnf80{$b}) * 1e12

  * gate levels, each the mean over the middle half of its plateau
  * This keeps clear of the edges and of the kick that the last stage's input couples onto the gate
  * just before it switches. At slow_cold the rails are still recovering through the plateau.
  meas tran tgp_f2{$b} when v(xdut.gp$b)=$&half fall=1 td=$&gp_rise > /dev/null
  meas tran tgn_f2{$b} when v(xdut.gn$b)=$&half fall=1 td=$&gn_rise > /dev/null
  let from = gp_fall + (gp_rise - gp_fall) / 4
  let to = gp_rise - (gp_rise - gp_fall) / 4
  meas tran gp{$b}_low_v avg v(xdut.gp$b) from=$&from to=$&to > /dev/null
  let from = gn_fall + (gn_rise - gn_fall) / 4
  let to = gn_rise - (gn_rise - gn_fall) / 4
  meas tran gn{$b}_low_v avg v(xdut.gn$b) from=$&from to=$&to > /dev/null
  let gp_next = tgp_f2{$b}
  let from = gp_rise + (gp_next - gp_rise) / 4
  let to = gp_next - (gp_next - gp_rise) / 4
  meas tran gp{$b}_high_v avg v(xdut.gp$b) from=$&from to=$&to > /dev/null
  let gn_next = tgn_f2{$b}
  let from = gn_rise + (gn_next - gn_rise) / 4
  let to = gn_next - (gn_next - gn_rise) / 4
  meas tran gn{$b}_high_v avg v(xdut.gn$b) from=$&from to=$&to > /dev/null

  * drain edges, 20 to 80 percent
  meas tran d20r{$b} when v(d$b)=$&lo rise=1 td=$&t_rise > /dev/null
  meas tran d80r{$b} when v(d$b)=$&hi rise=1 td=$&t_rise > /dev/null
  meas tran d80f{$b} when v(d$b)=$&hi fall=1 td=$&t_fall > /dev/null
  meas tran d20f{$b} when v(d$b)=$&lo fall=1 td=$&t_fall > /dev/null
  let d{$b}_rise_ps = (d80r{$b} - d20r{$b}) * 1e12
  let d{$b}_fall_ps = (d20f{$b} - d80f{$b}) * 1e12

  * overlap charge, the smaller positive part of the pair's two port currents
  * The ports also carry the displacement current of each device's gate-source capacitance and,
  * once extracted, of the straps' wiring, so this is not the channel overlap. On the schematic it
  * reads high at the slow corners and low at fast_hot against the channel currents.
  let in_ch{$b} = i(VGA$b)
  let ip_ch{$b} = -i(VPA$b)
  let in_pos{$b} = (in_ch{$b} + abs(in_ch{$b})) / 2
  let ip_pos{$b} = (ip_ch{$b} + abs(ip_ch{$b})) / 2
  let iovl{$b} = (in_pos{$b} + ip_pos{$b} - abs(in_pos{$b} - ip_pos{$b})) / 2
  meas tran qovl{$b} integ iovl{$b} from=$&t_rise to=$&t_end > /dev/null
  let qovl{$b}_fc = qovl{$b} / 2 * 1e15

  * powers over two whole periods
  meas tran ipa{$b} avg i(VPA$b) from=$&t_rise to=$&t_end > /dev/null
  meas tran ihdr{$b} avg i(VSH$b) from=$&t_rise to=$&t_end > /dev/null
  meas tran iftr{$b} avg i(VSF$b) from=$&t_rise to=$&t_end > /dev/null
  let pdd{$b}_mw = -ipa{$b} * vddv * 1e3
  let pdrv{$b}_mw = (ihdr{$b} + iftr{$b}) * vddv * 1e3

  * switched rails
  meas tran vddn_min{$b} min v(vddn$b) from=$&t_rise to=$&t_end > /dev/null
  meas tran vssp_max{$b} max v(vssp$b) from=$&t_rise to=$&t_end > /dev/null
  let vddn{$b}_drop_mv = (vddv - vddn_min{$b}) * 1e3
  let vssp{$b}_rise_mv = vssp_max{$b} * 1e3
end

let dead_rise_ps = dead1_rise_ps
print dead_rise_ps

* shorter dead time of the two branches at each drain edge
let dead_rise_min_ps = (dead1_rise_ps + dead2_rise_ps - abs(dead1_rise_ps - dead2_rise_ps)) / 2
let dead_fall_min_ps = (dead1_fall_ps + dead2_fall_ps - abs(dead1_fall_ps - dead2_fall_ps)) / 2
print dead_rise_min_ps dead_fall_min_ps

print dead1_rise_ps dead1_fall_ps qovl1_fc gp1_on_ps gn1_on_ps gp1_off_ps gn1_off_ps
print gp1_low_v gp1_high_v gn1_low_v gn1_high_v
print pdd1_mw pdrv1_mw tpd1_ps tpd1_rise_ps tpd1_fall_ps d1_rise_ps d1_fall_ps vddn1_drop_mv vssp1_rise_mv
print dead2_rise_ps dead2_fall_ps qovl2_fc gp2_on_ps gn2_on_ps gp2_off_ps gn2_off_ps
print gp2_low_v gp2_high_v gn2_low_v gn2_high_v
print pdd2_mw pdrv2_mw tpd2_ps tpd2_rise_ps tpd2_fall_ps d2_rise_ps d2_fall_ps vddn2_drop_mv vssp2_rise_mv
let header_shift1 = vddv - gn1_high_v
let header_shift2 = vddv - gn2_high_v
set header_shift1 = "$&header_shift1"
set header_shift2 = "$&header_shift2"
set footer_shift1 = "$&gp1_low_v"
set footer_shift2 = "$&gp2_low_v"

* on-resistance at 10 mA, inputs held high and then low, gates at the full rail
alter IRON1 dc = -10m
alter IRON2 dc = -10m
op
let ron1_p_ohm = (v(vddpa1) - v(d1)) / 10m
let ron2_p_ohm = (v(vddpa2) - v(d2)) / 10m
set rail1_p = "$&ron1_p_ohm"
set rail2_p = "$&ron2_p_ohm"

alter VHOLD dc = $supply
alter IRON1 dc = 10m
alter IRON2 dc = 10m
op
let ron1_n_ohm = (v(d1) - v(vsspa1)) / 10m
let ron2_n_ohm = (v(d2) - v(vsspa2)) / 10m
let ron1_p_ohm = $rail1_p
let ron2_p_ohm = $rail2_p
let ron1_ohm = (ron1_n_ohm + ron1_p_ohm) / 2
let ron2_ohm = (ron2_n_ohm + ron2_p_ohm) / 2
print ron1_ohm ron1_n_ohm ron1_p_ohm ron2_ohm ron2_n_ohm ron2_p_ohm
set rail1_n = "$&ron1_n_ohm"
set rail2_n = "$&ron2_n_ohm"

* on-resistance with the gates at the plateau levels of the run
alter VSH1 dc = $header_shift1
alter VSH2 dc = $header_shift2
alter VSF1 dc = $footer_shift1
alter VSF2 dc = $footer_shift2
op
let ron1_n_level_ohm = (v(d1) - v(vsspa1)) / 10m
let ron2_n_level_ohm = (v(d2) - v(vsspa2)) / 10m
set level1_n = "$&ron1_n_level_ohm"
set level2_n = "$&ron2_n_level_ohm"

alter VHOLD dc = 0
alter IRON1 dc = -10m
alter IRON2 dc = -10m
op
let ron1_p_level_ohm = (v(vddpa1) - v(d1)) / 10m
let ron2_p_level_ohm = (v(vddpa2) - v(d2)) / 10m
let ron1_n_level_ohm = $level1_n
let ron2_n_level_ohm = $level2_n
let ron1_n_cost_pct = 100 * (ron1_n_level_ohm / $rail1_n - 1)
let ron1_p_cost_pct = 100 * (ron1_p_level_ohm / $rail1_p - 1)
let ron2_n_cost_pct = 100 * (ron2_n_level_ohm / $rail2_n - 1)
let ron2_p_cost_pct = 100 * (ron2_p_level_ohm / $rail2_p - 1)
let ron1_level_ohm = (ron1_n_level_ohm + ron1_p_level_ohm) / 2
let ron2_level_ohm = (ron2_n_level_ohm + ron2_p_level_ohm) / 2
print ron1_level_ohm ron1_n_level_ohm ron1_p_level_ohm ron1_n_cost_pct ron1_p_cost_pct
print ron2_level_ohm ron2_n_level_ohm ron2_p_level_ohm ron2_n_cost_pct ron2_p_cost_pct

* sleep: EN low, PARK and CLAMPP high, switches off, inputs low
alter VSH1 dc = 0
alter VSH2 dc = 0
alter VSF1 dc = 0
alter VSF2 dc = 0
alter IRON1 dc = 0
alter IRON2 dc = 0
alter VHOLD dc = $supply
alter VEN dc = 0
alter VPARK dc = $supply
alter VCLAMP dc = $supply
alter VHON dc = $supply
alter VFON dc = 0
op
let ileak1_ua = 1e6 * (i(VSH1) + i(VSF1))
let ileak2_ua = 1e6 * (i(VSH2) + i(VSF2))
print ileak1_ua ileak2_ua

* drain capacitance in sleep, load opened
* The drain edge kicks the gates up to 0.2 V off their rails, and the sleep clamps take a few ns
* to pull them back, so the charge is integrated until 6 ns. The inputs run again here, because a
* held source would sit on top of the stand-in's pulses.
alter VHOLD dc = 0
alter RCD1 = 1m
alter RCD2 = 1m
alter RLOAD1 = 1T
alter RLOAD2 = 1T
tran 10p 6n
foreach b 1 2
  meas tran qcd{$b} integ i(VCD$b) from=0.1n to=6n > /dev/null
  let cd{$b}_pf = abs(qcd{$b}) / $supply * 1e12
  let esw{$b}_pj = cd{$b}_pf * $supply * $supply
end
print cd1_pf esw1_pj cd2_pf esw2_pj
.endc

.end
