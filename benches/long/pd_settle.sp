* pd_settle: power-down current long after the ramp, slow nodes started at their leakage balance

.include ../../circuits/placo.sp
.include ../../benches/package.sp
.include ../../build/seq/wake_seq.sp

* rails, phases and clock as in the pd bench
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
VMODE modesrc 0 0
RMODE modesrc mode 50

XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package
XDUT s1 s2 pd clk mode out vdd_die vddpa_die vss_die placo
RL out 0 50

* sleep balance
* Each drain carries 20 pF (D1) to 33 pF (D2) through the combiner and has no DC path but the
* off output pair, so after the ramp it charges for tens of microseconds towards the voltage at
* which the pair's two off currents are equal. The switched rails behind their 20 pF drift the
* same way. A lone branch on its own supply, with every control at its sleep level, finds those
* voltages at the operating point. Its clamps, rail switches and drain keeper copy the sizes in
* core and pd_ctl, and the drift figures below show when they no longer match.
VBAL balance_supply 0 {vdd}
XBDRV 0 0 balance_supply balance_gp balance_gn balance_supply balance_vddn balance_vssp 0 drv
XBPA balance_gp balance_gn balance_drain balance_supply 0 0 pa_stage
XBGPC balance_gp 0 balance_supply balance_supply sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBGNC balance_gn balance_supply 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBHEAD balance_vddn balance_supply balance_supply balance_supply sg13_lv_pmos w=138u l=0.2u ng=12 as=29.67p ad=26.22p ps=166.16u pd=142.56u
XBFOOT balance_vssp 0 0 0 sg13_lv_nmos w=45.99u l=0.13u ng=6 as=11.0376p ad=8.7381p ps=64.2u pd=48.27u
XBKREF balance_kbias balance_supply balance_supply balance_supply sg13_lv_pmos w=18.4u l=0.13u ng=4 as=3.68p ad=3.5p ps=24.4u pd=22.2u
XBKDIO balance_kbias balance_kbias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBKS balance_drain balance_kbias 0 0 sg13_lv_nmos w=7u l=0.5u ng=2 as=3.22p ad=1.82p ps=20.2u pd=7.26u
EBD drain_start 0 balance_drain 0 1
EBN vddn_start 0 balance_vddn 0 1
EBP vssp_start 0 balance_vssp 0 1

* precharge
* Ideal switches charge the drains and switched rails to their balance once the power-on reset
* has run, and open at 60 ns. Their off resistance adds about 1 fA a switch. With precharge=0
* they never close and the deck repeats the pd bench from the ramp.
.param precharge=1
VPRE precharge_on 0 PWL(0 0 20n 0 20.1n {precharge} 60n {precharge} 60.1n 0)
SPRE1 xdut.d1 drain_start precharge_on 0 precharge_switch
SPRE2 xdut.d2 drain_start precharge_on 0 precharge_switch
SPRE3 xdut.vddn1 vddn_start precharge_on 0 precharge_switch
SPRE4 xdut.vddn2 vddn_start precharge_on 0 precharge_switch
SPRE5 xdut.vssp1 vssp_start precharge_on 0 precharge_switch
SPRE6 xdut.vssp2 vssp_start precharge_on 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

.save i(VDD) i(VDDPA) v(xdut.d1) v(xdut.d2) v(xdut.vddn1) v(xdut.vssp1) v(vss_die)
+ v(balance_drain) v(balance_vddn) v(balance_vssp)
.tran 50p 3u

.meas tran drain_balance_v AVG v(balance_drain) from=100n to=3u
.meas tran vddn_balance_v AVG v(balance_vddn) from=100n to=3u
.meas tran vssp_balance_v AVG v(balance_vssp) from=100n to=3u

* supply current and slow nodes, 100 ns windows ending at each time
.meas tran ivdd_0400ns AVG i(VDD) from=300n to=400n
.meas tran ivddpa_0400ns AVG i(VDDPA) from=300n to=400n
.meas tran idd_vdd_ua_0400ns param='-ivdd_0400ns*1e6'
.meas tran idd_vddpa_ua_0400ns param='-ivddpa_0400ns*1e6'
.meas tran idd_ua_0400ns param='idd_vdd_ua_0400ns+idd_vddpa_ua_0400ns'
.meas tran d1_v_0400ns AVG par('v(xdut.d1)-v(vss_die)') from=300n to=400n
.meas tran d2_v_0400ns AVG par('v(xdut.d2)-v(vss_die)') from=300n to=400n
.meas tran vddn1_v_0400ns AVG par('v(xdut.vddn1)-v(vss_die)') from=300n to=400n
.meas tran vssp1_v_0400ns AVG par('v(xdut.vssp1)-v(vss_die)') from=300n to=400n

.meas tran ivdd_1000ns AVG i(VDD) from=900n to=1000n
.meas tran ivddpa_1000ns AVG i(VDDPA) from=900n to=1000n
.meas tran idd_vdd_ua_1000ns param='-ivdd_1000ns*1e6'
.meas tran idd_vddpa_ua_1000ns param='-ivddpa_1000ns*1e6'
.meas tran idd_ua_1000ns param='idd_vdd_ua_1000ns+idd_vddpa_ua_1000ns'
.meas tran d1_v_1000ns AVG par('v(xdut.d1)-v(vss_die)') from=900n to=1000n
.meas tran d2_v_1000ns AVG par('v(xdut.d2)-v(vss_die)') from=900n to=1000n
.meas tran vddn1_v_1000ns AVG par('v(xdut.vddn1)-v(vss_die)') from=900n to=1000n
.meas tran vssp1_v_1000ns AVG par('v(xdut.vssp1)-v(vss_die)') from=900n to=1000n

.meas tran ivdd_1500ns AVG i(VDD) from=1400n to=1500n
.meas tran ivddpa_1500ns AVG i(VDDPA) from=1400n to=1500n
.meas tran idd_vdd_ua_1500ns param='-ivdd_1500ns*1e6'
.meas tran idd_vddpa_ua_1500ns param='-ivddpa_1500ns*1e6'
.meas tran idd_ua_1500ns param='idd_vdd_ua_1500ns+idd_vddpa_ua_1500ns'
.meas tran d1_v_1500ns AVG par('v(xdut.d1)-v(vss_die)') from=1400n to=1500n
.meas tran d2_v_1500ns AVG par('v(xdut.d2)-v(vss_die)') from=1400n to=1500n
.meas tran vddn1_v_1500ns AVG par('v(xdut.vddn1)-v(vss_die)') from=1400n to=1500n
.meas tran vssp1_v_1500ns AVG par('v(xdut.vssp1)-v(vss_die)') from=1400n to=1500n

.meas tran ivdd_2000ns AVG i(VDD) from=1900n to=2000n
.meas tran ivddpa_2000ns AVG i(VDDPA) from=1900n to=2000n
.meas tran idd_vdd_ua_2000ns param='-ivdd_2000ns*1e6'
.meas tran idd_vddpa_ua_2000ns param='-ivddpa_2000ns*1e6'
.meas tran idd_ua_2000ns param='idd_vdd_ua_2000ns+idd_vddpa_ua_2000ns'
.meas tran d1_v_2000ns AVG par('v(xdut.d1)-v(vss_die)') from=1900n to=2000n
.meas tran d2_v_2000ns AVG par('v(xdut.d2)-v(vss_die)') from=1900n to=2000n
.meas tran vddn1_v_2000ns AVG par('v(xdut.vddn1)-v(vss_die)') from=1900n to=2000n
.meas tran vssp1_v_2000ns AVG par('v(xdut.vssp1)-v(vss_die)') from=1900n to=2000n

.meas tran ivdd_3000ns AVG i(VDD) from=2900n to=3000n
.meas tran ivddpa_3000ns AVG i(VDDPA) from=2900n to=3000n
.meas tran idd_vdd_ua_3000ns param='-ivdd_3000ns*1e6'
.meas tran idd_vddpa_ua_3000ns param='-ivddpa_3000ns*1e6'
.meas tran idd_ua_3000ns param='idd_vdd_ua_3000ns+idd_vddpa_ua_3000ns'
.meas tran d1_v_3000ns AVG par('v(xdut.d1)-v(vss_die)') from=2900n to=3000n
.meas tran d2_v_3000ns AVG par('v(xdut.d2)-v(vss_die)') from=2900n to=3000n
.meas tran vddn1_v_3000ns AVG par('v(xdut.vddn1)-v(vss_die)') from=2900n to=3000n
.meas tran vssp1_v_3000ns AVG par('v(xdut.vssp1)-v(vss_die)') from=2900n to=3000n

* drift over the last microsecond
.meas tran d1_drift_mv_us param='(d1_v_3000ns-d1_v_2000ns)*1e3'
.meas tran d2_drift_mv_us param='(d2_v_3000ns-d2_v_2000ns)*1e3'
.meas tran vssp1_drift_mv_us param='(vssp1_v_3000ns-vssp1_v_2000ns)*1e3'
.meas tran idd_drift_na_us param='(idd_ua_3000ns-idd_ua_2000ns)*1e3'
.end
