* rx: AC-coupled self-biased inverter phase receiver

* Input stage
* The feedback resistor lives in rx_feedback so that rxloop can open the loop
* at its B end with the very devices of the receiver.
.subckt rx_input IN A B EN ENB VDD VSS
* 400 fF, far above the gate load at A, so A keeps nearly the whole input swing
XCC IN A cap_cmim w=16.33u l=16.33u
* Wide for matching: at slow_cold, 1.0 V, a pair of receivers differs by
* about 3 ps at 3 sigma with these widths and by 5 ps at half of them.
XMP1 B A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMN1 B A FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* footer twice the input device, so rise and fall stay within a few ps
XMNF FOOT EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* holds B at VDD while disabled, so OUT parks low
XMPU B EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable inverse for the switches
XMPE ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNE ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cc bypass while disabled
* The phases may keep running in sleep. Tied through the resistor to B at VDD, A would ride
* half a swing above VDD, so the feedback is opened and A follows IN through this gate instead.
XMPC A EN IN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC A ENB IN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rx_input

* Bias resistor
.subckt rx_feedback A B EN ENB VDD VSS
* 8 kohm, about 3.2 ns with Cc, so A droops little in a half period and
* settles within a few ns of release
XRF A TAP VSS rsil w=0.5u l=571u
* feedback switch, open while disabled
* At the bias point both devices are barely on (5 kohm at typ, about 200 kohm at slow_cold),
* which only slows the small-signal bias loop. With the phases running, B sits at a rail
* nearly all the time and the switch adds 0.7 to 1.6 kohm. It also hides the resistor's end
* capacitance from B, which shortens the delay.
XSN TAP EN B VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP TAP ENB B VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends rx_feedback

* Restoring stage
.subckt rx_output B OUT VDD VSS
* drives stage 1 of both driver chains (about 16 um of gate) and 15 fF of wiring
XMP2 OUT B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN2 OUT B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends rx_output

.subckt rx IN OUT EN VDD VSS
XIN IN A B EN ENB VDD VSS rx_input
XFB A B EN ENB VDD VSS rx_feedback
XOUT B OUT VDD VSS rx_output
.ends rx
