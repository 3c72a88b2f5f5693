* combiner: Chireix quarter-wave combiner, 800 MHz, 50 ohm load at OUT

* Written by python3 -m placo.combiner_design --zm 45 --cd 0.7375 --netlist
* Zm = 45 ohm, Z0 = 67.1 ohm, Bc = 9.62 mS, Cd = 0.74 pF
* 3.02 pF at M (2.48 pF cmim plus 0.54 pF of spiral), Cs = 0.685 pF

* cmim at most 5625 um^2 per device (DRC MIM.g), so blocks are two 74u x 74u devices in parallel.

.include lq15.sp

.subckt combiner D1 D2 OUT VSS

* leading branch, quarter-wave
XLA1 D1 M1 VSS lq15 l=11.73n
XCT1 M1 VSS cap_cmim w=40.59u l=40.59u
XLB1 M1 N1 VSS lq15 l=15.46n
XCB1A N1 OUT cap_cmim w=74u l=74u
XCB1B N1 OUT cap_cmim w=74u l=74u

* leading branch, capacitive shortfall
XCS1 D1 P1 cap_cmim w=21.32u l=21.32u
XLS1 P1 VSS VSS lq15 l=14.14n

* lagging branch, quarter-wave
XLA2 D2 M2 VSS lq15 l=11.73n
XCT2 M2 VSS cap_cmim w=40.59u l=40.59u
XLB2 M2 N2 VSS lq15 l=15.46n
XCB2A N2 OUT cap_cmim w=74u l=74u
XCB2B N2 OUT cap_cmim w=74u l=74u

* lagging branch, drain inductor
XCQ2A D2 Q2 cap_cmim w=74u l=74u
XCQ2B D2 Q2 cap_cmim w=74u l=74u
XLQ2 Q2 VSS VSS lq15 l=14.42n

.ends combiner
