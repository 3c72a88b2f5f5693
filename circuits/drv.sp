* drv: split gate driver of one branch
.subckt drv IN EN PARK GP GN VDD VDDN VSSP VSS

* Both chains have five stages with the same edge direction at every stage, and the GN chain is
* the GP chain scaled to its lighter gate load, so their delays track over the corners. Every last
* stage is strong both ways, and the dead time comes from two skewed stage-2 edges instead.
* Every stage is 1.15 times the first cut's, with the pair, which lowers the edge shift under
* load current at slow_cold (the 90-degree null study in the design notes).

* GP chain, rails VDD and VSSP

* enable, enp = EN and not PARK
XPENBN enbp EN VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPENBP enbp EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPENN1 enp enbp VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPENN2 enp PARK VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPENP1 pmid enbp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPENP2 enp PARK pmid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 1, p1 = not(IN and enp)
XP1N1 p1 IN pstack VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u
XP1N2 pstack enp VSSP VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u
XP1P1 p1 IN VDD VDD sg13_lv_pmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u
XP1P2 p1 enp VDD VDD sg13_lv_pmos w=3.45u l=0.13u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u

* stage 2
* Both devices were set on the extracted core, whose wiring slows the GN chain more than the
* GP chain. The pull-up sets how far GP's fall (output PMOS on) trails GN's fall, and the
* pull-down how far GP's rise leads GN's rise. A narrower pull-up lengthens the first, and a
* narrower pull-down shortens the second, by about 3 ps per 0.1u at typ and up to four times
* that at slow_cold. Each edge's dead time is 1 ps at its shorter corner of slow_cold and
* fast_hot, so the slow corners lose little to the edge shift.
XP2N p2 p1 VSSP VSS sg13_lv_nmos w=3.07u l=0.13u ng=1 as=1.0438p ad=1.0438p ps=6.82u pd=6.82u
XP2P p2 p1 VDD VDD sg13_lv_pmos w=3.085u l=0.13u ng=1 as=1.0489p ad=1.0489p ps=6.85u pd=6.85u

* taper
* Stage 3 is balanced 1:1 so the IN-rise and IN-fall paths take the same time and the drain
* duty cycle stays near 50%.
XP3N p3 p2 VSSP VSS sg13_lv_nmos w=20.7u l=0.13u ng=6 as=4.968p ad=3.933p ps=30.48u pd=22.98u
XP3P p3 p2 VDD VDD sg13_lv_pmos w=20.7u l=0.13u ng=6 as=4.968p ad=3.933p ps=30.48u pd=22.98u
XP4N p4 p3 VSSP VSS sg13_lv_nmos w=59.78u l=0.13u ng=14 as=12.6392p ad=11.3582p ps=74.24u pd=65.1u
XP4P p4 p3 VDD VDD sg13_lv_pmos w=147.2u l=0.13u ng=32 as=29.348p ad=27.968p ps=169.16u pd=159.36u

* last stage, strong both ways, about 50 ps 20-80% edges on GP at slow_cold
XP5N GP p4 VSSP VSS sg13_lv_nmos w=207u l=0.13u ng=46 as=40.68p ad=39.33p ps=234.08u pd=224.48u
XP5P GP p4 VDD VDD sg13_lv_pmos w=322u l=0.13u ng=70 as=62.56p ad=61.18p ps=358.4u pd=348.6u

* GN chain, rails VDDN and VSS

* inverted enables
XNENBN enbn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNENBP enbn EN VDDN VDDN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPKN parkbn PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNPKP parkbn PARK VDDN VDDN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 1, n1 = not(IN and parkbn or enbn)
* The enbn device sits at the rail, so nmid stays charged and n1 rises through one PMOS, as p1 does.
XN1N1 n1 IN nstack VSS sg13_lv_nmos w=2.59u l=0.13u ng=1 as=0.8806p ad=0.8806p ps=5.86u pd=5.86u
XN1N2 nstack parkbn VSS VSS sg13_lv_nmos w=2.59u l=0.13u ng=1 as=0.8806p ad=0.8806p ps=5.86u pd=5.86u
XN1N3 n1 enbn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1P3 nmid enbn VDDN VDDN sg13_lv_pmos w=10.35u l=0.13u ng=2 as=3.519p ad=1.9665p ps=22.06u pd=11.11u
XN1P1 n1 IN nmid VDDN sg13_lv_pmos w=6.44u l=0.13u ng=1 as=2.1896p ad=2.1896p ps=13.56u pd=13.56u
XN1P2 n1 parkbn nmid VDDN sg13_lv_pmos w=2.59u l=0.13u ng=1 as=0.8806p ad=0.8806p ps=5.86u pd=5.86u

* stage 2
* The pull-down goes through about 110 ohm of rsil, so GN rises (output NMOS on) after GP rises.
* An RC delay shrinks less at fast corners than the gate delays around it, which keeps the
* dead time of the falling drain edge positive at fast_hot.
XN2N n2 n1 n2s VSS sg13_lv_nmos w=3.105u l=0.13u ng=1 as=1.0557p ad=1.0557p ps=6.89u pd=6.89u
XN2P n2 n1 VDDN VDDN sg13_lv_pmos w=5.18u l=0.13u ng=2 as=1.7612p ad=0.9842p ps=11.72u pd=5.94u
XRN2 n2s VSS VSS rsil w=0.5u l=6.90u b=0

* taper, GP chain sizes times 0.75, with the IN-fall devices 1.2 times wider for the VDDN droop
XN3N n3 n2 VSS VSS sg13_lv_nmos w=15.54u l=0.13u ng=6 as=3.7296p ad=2.9526p ps=23.6u pd=17.82u
XN3P n3 n2 VDDN VDDN sg13_lv_pmos w=18.63u l=0.13u ng=6 as=4.4712p ad=3.5397p ps=27.72u pd=20.91u
XN4N n4 n3 VSS VSS sg13_lv_nmos w=53.82u l=0.13u ng=12 as=11.5713p ad=10.2258p ps=67.95u pd=58.38u
XN4P n4 n3 VDDN VDDN sg13_lv_pmos w=110.4u l=0.13u ng=24 as=22.356p ad=20.976p ps=129.32u pd=119.52u

* last stage, about 57 ps 20-80% edges on GN at slow_cold
XN5N GN n4 VSS VSS sg13_lv_nmos w=155.21u l=0.13u ng=34 as=30.8594p ad=29.4899p ps=177.86u pd=168.13u
XN5P GN n4 VDDN VDDN sg13_lv_pmos w=289.92u l=0.13u ng=64 as=56.4438p ad=55.0848p ps=323.9u pd=314.24u
.ends drv
