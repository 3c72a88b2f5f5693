* drv_input: the receiver's load, stage 1 of both chains of drv running

* Sizes and junctions are those of circuits/drv.sp. EN is high and PARK low, so enp and parkbn
* sit at VDD and enbn at VSS, and the switched rails VDDN and VSSP are at the rails. Each
* chain's stage 2 is kept as the load of its stage 1, so p1 and n1 swing as in the core.
.subckt drv_input IN VDD VSS

* GP chain, p1 = not(IN and enp)
XP1N1 p1 IN pstack VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u
XP1N2 pstack VDD VSS VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u
XP1P1 p1 IN VDD VDD sg13_lv_pmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u
XP1P2 p1 VDD VDD VDD sg13_lv_pmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u
XP2N p2 p1 VSS VSS sg13_lv_nmos w=3.07u l=0.13u ng=1 as=1.0438p ad=1.0438p ps=6.82u pd=6.82u
XP2P p2 p1 VDD VDD sg13_lv_pmos w=3.085u l=0.13u ng=1 as=1.0489p ad=1.0489p ps=6.85u pd=6.85u

* GN chain, n1 = not(IN and parkbn or enbn)
XN1N1 n1 IN nstack VSS sg13_lv_nmos w=2.59u l=0.13u ng=1 as=0.8806p ad=0.8806p ps=5.86u pd=5.86u
XN1N2 nstack VDD VSS VSS sg13_lv_nmos w=2.59u l=0.13u ng=1 as=0.8806p ad=0.8806p ps=5.86u pd=5.86u
XN1N3 n1 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1P3 nmid VSS VDD VDD sg13_lv_pmos w=10.35u l=0.13u ng=2 as=3.519p ad=1.9665p ps=22.06u pd=11.11u
XN1P1 n1 IN nmid VDD sg13_lv_pmos w=6.44u l=0.13u ng=1 as=2.1896p ad=2.1896p ps=13.56u pd=13.56u
XN1P2 n1 VDD nmid VDD sg13_lv_pmos w=2.59u l=0.13u ng=1 as=0.8806p ad=0.8806p ps=5.86u pd=5.86u
XN2N n2 n1 n2s VSS sg13_lv_nmos w=3.105u l=0.13u ng=1 as=1.0557p ad=1.0557p ps=6.89u pd=6.89u
XN2P n2 n1 VDD VDD sg13_lv_pmos w=5.18u l=0.13u ng=2 as=1.7612p ad=0.9842p ps=11.72u pd=5.94u
XRN2 n2s VSS VSS rsil w=0.5u l=6.90u b=0

* wiring from the receiver to the core, as CWIN1 in circuits/placo.sp
CWIN IN VSS 15f
.ends drv_input
