* null: receivers, core and combiner at 0 and then 90 degrees, one mismatch sample a run

.include ../build/stimuli/null.sp

VDD vdd_pin 0 {vdd}
VDDPA vddpa_pin 0 {vdd}

RS1 s1src s1 50
RS2 s2src s2 50

* The sequencer's bridge outputs are held at their running levels. The clamps release at 2 ns.
VRXEN rxen_d 0 {vdd}
VDRVEN drven_d 0 {vdd}
VPARK park_d 0 0
VCLAMP clamp_d 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)

Xrx1 s1 in1 rxen1 vdd_pin 0 rx
Xrx2 s2 in2 rxen2 vdd_pin 0 rx
Xctl 0 0 0 0 clk pd mode porn rxen_d rxen_d drven_d park_d park_d clamp_d rxen1 rxen2 park1 park2 en clampp d1 d2
+ vddn1 vssp1 vddn2 vssp2 vdd_pin 0 pd_ctl
Xcore in1 in2 en park1 park2 clampp d1 d2 vddpa1 vsspa1 vddpa2 vsspa2 vdd_pin vddn1 vssp1 vddn2 vssp2 0 core

* pair straps as estimated in placo
RPA1 vddpa_pin vddpa1 20m
RPA2 vddpa_pin vddpa2 20m
RGA1 vsspa1 0 20m
RGA2 vsspa2 0 20m

Xcombiner d1 d2 out 0 combiner
RL out 0 50

* The step is capped at 5 ps. The 2 ps cap that the print step sets gave the same null within
* 0.001 dB in 20% more time.
.tran 2p 30n 0 5p
.control
save v(out) v(d1) v(d2) v(in1) v(in2)
run
wrdata null.txt v(out) v(d1) v(d2) v(in1) v(in2)
.endc
.end
