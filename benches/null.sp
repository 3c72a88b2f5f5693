* null: receivers, core and combiner at 0 and then 90 degrees, one mismatch sample a run

.include ../benches/package.sp
.include ../build/stimuli/null.sp

VDD vdd_pin 0 {vdd}
VDDPA vddpa_pin 0 {vdd}
XPKG vdd_pin vddpa_pin 0 vdd_die vddpa_die vss_die package

RS1 s1src s1 50
RS2 s2src s2 50

* The sequencer's bridge outputs are held at their running levels. The clamps release at 2 ns.
VRXEN rxen_d vss_die {vdd}
VDRVEN drven_d vss_die {vdd}
VPARK park_d vss_die 0
VCLAMP clamp_d vss_die PWL(0 {vdd} 2n {vdd} 2.05n 0)

Xrx1 s1 in1 rxen1 vdd_die vss_die rx
Xrx2 s2 in2 rxen2 vdd_die vss_die rx
Xctl vss_die vss_die vss_die vss_die clk pd mode porn rxen_d rxen_d drven_d park_d park_d clamp_d rxen1 rxen2 park1 park2 en clampp d1 d2
+ vddn1 vssp1 vddn2 vssp2 vdd_die vss_die pd_ctl
Xcore in1 in2 en park1 park2 clampp d1 d2 vddpa1 vsspa1 vddpa2 vsspa2 vdd_die vddn1 vssp1 vddn2 vssp2 vss_die core

* pair straps as estimated in placo
RPA1 vddpa_rail vddpa1 20m
RPA2 vddpa_rail vddpa2 20m
RGA1 vsspa1 vss_die 20m
RGA2 vsspa2 vss_die 20m

Xdecap vddpa_die vddpa_rail vss_die pa_decap
Xvdecap vdd_die vss_die vdd_decap
Xcombiner d1 d2 out vss_die combiner
RL out 0 50

* The step is capped at 5 ps. The 2 ps cap that the print step sets gave the same null within
* 0.001 dB in 20% more time.
.tran 2p 30n 0 5p
.control
save v(out) v(d1) v(d2) v(in1) v(in2) v(vss_die)
run
wrdata null.txt v(out) v(d1,vss_die) v(d2,vss_die) v(in1,vss_die) v(in2,vss_die)
.endc
.end
