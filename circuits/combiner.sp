* combiner: Chireix quarter-wave combiner, 800 MHz, 50 ohm load at OUT

* Written by python3 -m placo.combiner_design --zm 50 --cd 0.6825 --netlist
* Zm = 50 ohm, Z0 = 70.7 ohm, Bc = 8.66 mS, Cd = 0.68 pF
* 2.87 pF at M (2.30 pF cmim plus 0.57 pF of spiral), Cs = 0.590 pF

* cmim at most 5625 um^2 per device (DRC MIM.g), so blocks are two 74u x 74u devices in parallel.

.include lq15.sp

.subckt combiner D1 D2 OUT VSS

* leading branch, quarter-wave
XLA1 D1 M1 VSS lq15 l=12.21n
XCT1 M1 VSS cap_cmim w=39.12u l=39.12u
XLB1 M1 N1 VSS lq15 l=16.16n
XCB1A N1 OUT cap_cmim w=74u l=74u
XCB1B N1 OUT cap_cmim w=74u l=74u

* leading branch, capacitive shortfall
XCS1 D1 P1 cap_cmim w=19.79u l=19.79u
XLS1 P1 VSS VSS lq15 l=15.28n

* lagging branch, quarter-wave
XLA2 D2 M2 VSS lq15 l=12.21n
XCT2 M2 VSS cap_cmim w=39.12u l=39.12u
XLB2 M2 N2 VSS lq15 l=16.16n
XCB2A N2 OUT cap_cmim w=74u l=74u
XCB2B N2 OUT cap_cmim w=74u l=74u

* lagging branch, drain inductor
XCQ2A D2 Q2 cap_cmim w=74u l=74u
XCQ2B D2 Q2 cap_cmim w=74u l=74u
XLQ2 Q2 VSS VSS lq15 l=15.29n

.ends combiner
