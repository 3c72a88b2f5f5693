* drv: split gate driver of one branch
.subckt drv IN EN PARK GP GN VDD VDDN VSSP VSS

* Both chains have five stages with the same edge direction at every stage, and the GN chain is
* the GP chain scaled to its lighter gate load, so their delays track over the corners. Every last
* stage is strong both ways, and the dead time comes from two skewed stage-2 edges instead.

* GP chain, rails VDD and VSSP

* enable, enp = EN and not PARK
XPENBN enbp EN VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPENBP enbp EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPENN1 enp enbp VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPENN2 enp PARK VSSP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPENP1 pmid enbp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPENP2 enp PARK pmid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 1, p1 = not(IN and enp)
XP1N1 p1 IN pstack VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP1N2 pstack enp VSSP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP1P1 p1 IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP1P2 p1 enp VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* stage 2
* Both devices were set on the extracted core, whose wiring slows the GN chain more than the
* GP chain. The pull-up sets how far GP's fall (output PMOS on) trails GN's fall, and the
* pull-down how far GP's rise leads GN's rise. A narrower pull-up lengthens the first, and a
* narrower pull-down shortens the second, by about 3 ps per 0.1u at typ and up to four times
* that at slow_cold.
XP2N p2 p1 VSSP VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XP2P p2 p1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* taper
* Stage 3 is balanced 1:1 so the IN-rise and IN-fall paths take the same time and the drain
* duty cycle stays near 50%.
XP3N p3 p2 VSSP VSS sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XP3P p3 p2 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XP4N p4 p3 VSSP VSS sg13_lv_nmos w=52u l=0.13u ng=14 as=10.99p ad=9.88p ps=65.35u pd=57.32u
XP4P p4 p3 VDD VDD sg13_lv_pmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* last stage, strong both ways, about 50 ps 20-80% edges on GP at slow_cold
XP5N GP p4 VSSP VSS sg13_lv_nmos w=180u l=0.13u ng=46 as=35.37p ad=34.2p ps=205.9u pd=197.5u
XP5P GP p4 VDD VDD sg13_lv_pmos w=280u l=0.13u ng=70 as=54.4p ad=53.2p ps=315.2u pd=306.6u

* GN chain, rails VDDN and VSS

* inverted enables
XNENBN enbn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNENBP enbn EN VDDN VDDN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPKN parkbn PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNPKP parkbn PARK VDDN VDDN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 1, n1 = not(IN and parkbn or enbn)
* The enbn device sits at the rail, so nmid stays charged and n1 rises through one PMOS, as p1 does.
XN1N1 n1 IN nstack VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XN1N2 nstack parkbn VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XN1N3 n1 enbn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1P3 nmid enbn VDDN VDDN sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XN1P1 n1 IN nmid VDDN sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
XN1P2 n1 parkbn nmid VDDN sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u

* stage 2
* The pull-down goes through about 127 ohm of rsil, so GN rises (output NMOS on) after GP rises.
* An RC delay shrinks less at fast corners than the gate delays around it, which keeps the
* dead time of the falling drain edge positive at fast_hot.
XN2N n2 n1 n2s VSS sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XN2P n2 n1 VDDN VDDN sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XRN2 n2s VSS VSS rsil w=0.5u l=7.94u b=0

* taper, GP chain sizes times 0.75, with the IN-fall devices 1.2 times wider for the VDDN droop
XN3N n3 n2 VSS VSS sg13_lv_nmos w=13.5u l=0.13u ng=4 as=3.578p ad=2.565p ps=22.37u pd=15.02u
XN3P n3 n2 VDDN VDDN sg13_lv_pmos w=16.2u l=0.13u ng=4 as=4.293p ad=3.078p ps=26.42u pd=17.72u
XN4N n4 n3 VSS VSS sg13_lv_nmos w=46.8u l=0.13u ng=12 as=10.06p ad=8.892p ps=59.76u pd=51.36u
XN4P n4 n3 VDDN VDDN sg13_lv_pmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u

* last stage, about 57 ps 20-80% edges on GN at slow_cold
XN5N GN n4 VSS VSS sg13_lv_nmos w=135u l=0.13u ng=34 as=26.84p ad=25.65p ps=156.5u pd=147.9u
XN5P GN n4 VDDN VDDN sg13_lv_pmos w=252u l=0.13u ng=64 as=49.06p ad=47.88p ps=284.8u pd=276.3u
.ends drv
