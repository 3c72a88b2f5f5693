* pd_ctl: power-on reset, sequencer buffers, driver power switches and the drains' sleep keeper

.subckt pd_ctl CLK_IN CLKREQ PD_IN MODE_IN CLK PD MODE PORN RXEN1_D RXEN2_D DRVEN_D PARK1_D PARK2_D
+ CLAMP_D RXEN1 RXEN2 PARK1 PARK2 EN CLAMPP D1 D2 VDDN1 VSSP1 VDDN2 VSSP2 VDD VSS

* clock and PD input buffers
* The clock passes only while the sequencer requests it, so in sleep the running bench clock
* moves no node inside the macro. CLK_IN's NMOS sits at ground, so with the request low its
* edges only reach the floating stack node.
XCLKP1 CLKB CLK_IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small pin load on the 50 ohm bench source
XCLKRP CLKB CLKREQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds CLKB high in sleep
XCLKRN CLKB CLKREQ CLKS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the inverter's NMOS for the two-high stack
XCLKN1 CLKS CLK_IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLKP2 CLK CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the sequencer's clock gate only
XCLKN2 CLK CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDP1 PDB PD_IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDN1 PDB PD_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDP2 PD PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDN2 PD PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDP1 MODEB MODE_IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN1 MODEB MODE_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDP2 MODE MODEB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN2 MODE MODEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-on reset
* PORA follows the rail through 60 kohm into 150 fF (9 ns), so PORN stays low for several
* sequencer clocks after the rail has come up. Nothing conducts once PORA has reached VDD.
XRPOR VDD PORA VSS rhigh w=0.5u l=20.3u $ 60 kohm with its heads
XCPOR PORA VSS cap_cmim w=10u l=10u $ 150 fF
XPORP1 PORB PORA VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and weak, limits crowbar current on the slow ramp
XPORN1 PORB PORA VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPORP2 PORN PORB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPORN2 PORN PORB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* receiver enables, one for each branch
XRX1P1 RXEN1B RXEN1_D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRX1N1 RXEN1B RXEN1_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRX1P2 RXEN1 RXEN1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one receiver's footer
XRX1N2 RXEN1 RXEN1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRX2P1 RXEN2B RXEN2_D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRX2N1 RXEN2B RXEN2_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRX2P2 RXEN2 RXEN2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRX2N2 RXEN2 RXEN2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* parks, one for each branch
XPK1P1 PARK1B PARK1_D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPK1N1 PARK1B PARK1_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPK1P2 PARK1 PARK1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one driver's gating inputs
XPK1N2 PARK1 PARK1B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPK2P1 PARK2B PARK2_D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPK2N1 PARK2B PARK2_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPK2P2 PARK2 PARK2B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPK2N2 PARK2 PARK2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clamp and data enable
* CLAMPP turns the GN clamps on, EN is its inverse and turns the GP clamps on, so the clamps
* and the drivers' data path always change in the same sequencer edge.
XCLP1 CLAMPB CLAMP_D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCLN1 CLAMPB CLAMP_D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLP2 CLAMPP CLAMPB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ GN clamp gates and the EN stage
XCLN2 CLAMPP CLAMPB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XENP EN CLAMPP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ both drivers' gating inputs and the GP clamp gates
XENN EN CLAMPP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* driver power switches
* The GP chains are clamped high, so their switch is a footer, and the GN chains, clamped low,
* get a header. A switch on the clamped side would be fed backwards through the last stage.
XDEP1 DRVENB DRVEN_D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDEN1 DRVENB DRVEN_D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDEP2 DRVENP DRVENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XDEN2 DRVENP DRVENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDEP3 DRVENH DRVENP VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ both header gates, fanout about 4
XDEN3 DRVENH DRVENP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XDEP4 DRVENF DRVENH VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ both footer gates
XDEN4 DRVENF DRVENH VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* One switch pair and its decoupling for each branch, so one branch's rail ripple never moves
* the other's dead time. The switches grew with the chains they feed, 1.15 times the first cut's.
XHEAD1 VDDN1 DRVENH VDD VDD sg13_lv_pmos w=138u l=0.2u ng=12 as=29.67p ad=26.22p ps=166.16u pd=142.56u $ 0.2u leaks 4.4 times less for 1.4 times the Ron
XHEAD2 VDDN2 DRVENH VDD VDD sg13_lv_pmos w=138u l=0.2u ng=12 as=29.67p ad=26.22p ps=166.16u pd=142.56u
XFOOT1 VSSP1 DRVENF VSS VSS sg13_lv_nmos w=45.99u l=0.13u ng=6 as=11.0376p ad=8.7381p ps=64.2u pd=48.27u $ longer NMOS leaks more here, so minimum length
XFOOT2 VSSP2 DRVENF VSS VSS sg13_lv_nmos w=45.99u l=0.13u ng=6 as=11.0376p ad=8.7381p ps=64.2u pd=48.27u

* switched-rail decoupling
* The chains draw their edge current from these, so the switches only carry the average.
* A larger cap lets the rail sag longer after each edge and lengthens the dead time.
XCDN1A VDDN1 VSS cap_cmim w=66u l=66u $ three of 6.5 pF, each under the 5625 um^2 MIM limit
XCDN1B VDDN1 VSS cap_cmim w=66u l=66u
XCDN1C VDDN1 VSS cap_cmim w=66u l=66u
XCDP1A VDD VSSP1 cap_cmim w=66u l=66u
XCDP1B VDD VSSP1 cap_cmim w=66u l=66u
XCDP1C VDD VSSP1 cap_cmim w=66u l=66u
XCDN2A VDDN2 VSS cap_cmim w=66u l=66u
XCDN2B VDDN2 VSS cap_cmim w=66u l=66u
XCDN2C VDDN2 VSS cap_cmim w=66u l=66u
XCDP2A VDD VSSP2 cap_cmim w=66u l=66u
XCDP2B VDD VSSP2 cap_cmim w=66u l=66u
XCDP2C VDD VSSP2 cap_cmim w=66u l=66u

* drains' sleep keeper
* A clamped pair leaks more through its PMOS than through its NMOS at every corner, so a
* floating drain and its DC blocks creep up to 0.74 to 1.16 V in a long sleep and ring past the
* rail when the blocks are pulled back to VDD/2 on waking. Each drain gets a sink that takes
* about a third of a PMOS replica's off current scaled to the pair, which holds it near mid-rail
* at every corner. A fixed current would drag the drains to ground at the slow corners, where
* the pairs leak a hundred times less. EN turns the keeper off once the clamps release.
XKREF KBIAS VDD VDD VDD sg13_lv_pmos w=18.4u l=0.13u ng=4 as=3.68p ad=3.5p ps=24.4u pd=22.2u $ off like the pair's PMOS, 4.6u fingers
XKDIO KBIAS KBIAS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long mirror devices, little DIBL between them
XKS1 D1 KBIAS VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=3.22p ad=1.82p ps=20.2u pd=7.26u $ 0.33 of the replica scaled to 782u of PMOS
XKS2 D2 KBIAS VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=3.22p ad=1.82p ps=20.2u pd=7.26u
XKOFF KBIAS EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pd_ctl
