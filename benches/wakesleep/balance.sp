* wakesleep balance: drains and switched rails of a sleeping amplifier at their leakage balance

* After a long sleep each drain sits where its pair's two off currents and the keeper's sink
* balance, and each switched rail where its off switch and the chain behind it balance. A copy
* of core and pd_ctl, held in sleep by its inputs, finds those voltages at its operating point.
* Nothing but the off devices reaches these nodes, so the combiner and receivers are left out.
VDD vdd 0 {vdd}
Xctl 0 0 vdd 0 clk pd mode porn 0 0 0 vdd vdd vdd rxen1 rxen2 park1 park2 en clampp d1 d2
+ vddn1 vssp1 vddn2 vssp2 vdd 0 pd_ctl
Xcore 0 0 en park1 park2 clampp d1 d2 vdd 0 vdd 0 vdd vddn1 vssp1 vddn2 vssp2 0 core

.control
op
let d1 = v(d1)
let d2 = v(d2)
let vddn1 = v(vddn1)
let vddn2 = v(vddn2)
let vssp1 = v(vssp1)
let vssp2 = v(vssp2)
let idd = -1e6 * i(vdd)
echo "sleep_d1_v = $&d1"
echo "sleep_d2_v = $&d2"
echo "sleep_vddn1_v = $&vddn1"
echo "sleep_vddn2_v = $&vddn2"
echo "sleep_vssp1_v = $&vssp1"
echo "sleep_vssp2_v = $&vssp2"
echo "sleep_idd_ua = $&idd"
.endc
.end
