* drv: split gate driver of one branch
.subckt drv IN EN PARK GP GN VDD VDDN VSSP VSS

* Both chains have five stages with the same edge direction at every stage, and the GN chain is
* the GP chain scaled to its lighter gate load, so their delays track over the corners. Every last
* stage is strong both ways, and the dead time comes from two skewed stage-2 edges instead.
* Every stage is 1.25 times the first cut's, with the pair, which lowers the edge shift under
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
XP1N1 p1 IN pstack VSS sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XP1N2 pstack enp VSSP VSS sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XP1P1 p1 IN VDD VDD sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XP1P2 p1 enp VDD VDD sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u

* stage 2
* Both devices were set on the extracted core, whose wiring slows the GN chain more than the
* GP chain. The pull-up sets how far GP's fall (output PMOS on) trails GN's fall, and the
* pull-down how far GP's rise leads GN's rise. A narrower pull-up lengthens the first, and a
* narrower pull-down shortens the second, by about 3 ps per 0.1u at typ and up to four times
* that at slow_cold. Each edge's dead time is 1 ps at its shorter corner of slow_cold and
* fast_hot, so the slow corners lose little to the edge shift.
XP2N p2 p1 VSSP VSS sg13_lv_nmos w=3.47u l=0.13u ng=1 as=1.1798p ad=1.1798p ps=7.62u pd=7.62u
XP2P p2 p1 VDD VDD sg13_lv_pmos w=3.535u l=0.13u ng=1 as=1.2019p ad=1.2019p ps=7.75u pd=7.75u

* taper
* Stage 3 is balanced 1:1 so the IN-rise and IN-fall paths take the same time and the drain
* duty cycle stays near 50%.
XP3N p3 p2 VSSP VSS sg13_lv_nmos w=22.5u l=0.13u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XP3P p3 p2 VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XP4N p4 p3 VSSP VSS sg13_lv_nmos w=65.03u l=0.13u ng=14 as=13.7492p ad=12.3557p ps=80.24u pd=70.35u
XP4P p4 p3 VDD VDD sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u

* last stage, strong both ways, about 50 ps 20-80% edges on GP at slow_cold
XP5N GP p4 VSSP VSS sg13_lv_nmos w=224.94u l=0.13u ng=46 as=44.2056p ad=42.7386p ps=252.8u pd=242.42u
XP5P GP p4 VDD VDD sg13_lv_pmos w=350u l=0.13u ng=70 as=68p ad=66.5p ps=387.2u pd=376.6u

* GN chain, rails VDDN and VSS

* inverted enables
XNENBN enbn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNENBP enbn EN VDDN VDDN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPKN parkbn PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNPKP parkbn PARK VDDN VDDN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 1, n1 = not(IN and parkbn or enbn)
* The enbn device sits at the rail, so nmid stays charged and n1 rises through one PMOS, as p1 does.
XN1N1 n1 IN nstack VSS sg13_lv_nmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u
XN1N2 nstack parkbn VSS VSS sg13_lv_nmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u
XN1N3 n1 enbn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1P3 nmid enbn VDDN VDDN sg13_lv_pmos w=11.25u l=0.13u ng=2 as=3.825p ad=2.1375p ps=23.86u pd=12.01u
XN1P1 n1 IN nmid VDDN sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XN1P2 n1 parkbn nmid VDDN sg13_lv_pmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u

* stage 2
* The pull-down goes through about 100 ohm of rsil, so GN rises (output NMOS on) after GP rises.
* An RC delay shrinks less at fast corners than the gate delays around it, which keeps the
* dead time of the falling drain edge positive at fast_hot.
XN2N n2 n1 n2s VSS sg13_lv_nmos w=3.375u l=0.13u ng=1 as=1.1475p ad=1.1475p ps=7.43u pd=7.43u
XN2P n2 n1 VDDN VDDN sg13_lv_pmos w=5.62u l=0.13u ng=2 as=1.9108p ad=1.0678p ps=12.6u pd=6.38u
XRN2 n2s VSS VSS rsil w=0.5u l=6.35u b=0

* taper, GP chain sizes times 0.75, with the IN-fall devices 1.2 times wider for the VDDN droop
XN3N n3 n2 VSS VSS sg13_lv_nmos w=16.86u l=0.13u ng=6 as=4.0464p ad=3.2034p ps=25.36u pd=19.14u
XN3P n3 n2 VDDN VDDN sg13_lv_pmos w=20.25u l=0.13u ng=6 as=4.86p ad=3.8475p ps=29.88u pd=22.53u
XN4N n4 n3 VSS VSS sg13_lv_nmos w=58.5u l=0.13u ng=12 as=12.5775p ad=11.115p ps=73.41u pd=63.06u
XN4P n4 n3 VDDN VDDN sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u

* last stage, about 57 ps 20-80% edges on GN at slow_cold
XN5N GN n4 VSS VSS sg13_lv_nmos w=168.81u l=0.13u ng=34 as=33.5634p ad=32.0739p ps=192.26u pd=181.73u
XN5P GN n4 VDDN VDDN sg13_lv_pmos w=314.88u l=0.13u ng=64 as=61.3032p ad=59.8272p ps=349.64u pd=339.2u
.ends drv
