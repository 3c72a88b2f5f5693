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
* Two detectors hold PORN low until the rail is up. The rising one compares a thick-oxide NMOS,
* gate on VDD and biased near its zero-TC current, with a poly load, and trips at 0.88 V at every
* corner. Its load is switched off once PORN rises, so it draws nothing in sleep. The falling one
* stays on at about 70 nA and asserts below 0.57 to 0.84 V, which gives the hysteresis.

* rising detector
XPORLH VDD PORL VSS rhigh w=0.5u l=60u $ rhigh's negative TC offsets the sensor's drift at the slow corners
XPORLP PORL PORZ VSS rppd w=0.5u l=100u b=8 $ about 0.5 Mohm of flat poly, so the trip holds within 10 mV over corners
XPORLS PORX PORN PORZ VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ load switch, off once released
XPORSN PORX VDD VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 0.6 uA at the trip, near its zero-TC density
XPORRP PORRO PORX VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ NMOS twice as wide, so leakage holds PORRO low on a low rail
XPORRN PORRO PORX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* falling detector
XPORF1 PORF VDD PORF_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ three in series, a few nA below 0.6 V at fast_hot
XPORF2 PORF_1 VDD PORF_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPORF3 PORF_2 VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPORW1 VDD VSS PORW_1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 13 in series, the 70 nA that the reset draws in sleep
XPORW2 PORW_1 VSS PORW_2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW3 PORW_2 VSS PORW_3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW4 PORW_3 VSS PORW_4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW5 PORW_4 VSS PORW_5 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW6 PORW_5 VSS PORW_6 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW7 PORW_6 VSS PORW_7 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW8 PORW_7 VSS PORW_8 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW9 PORW_8 VSS PORW_9 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW10 PORW_9 VSS PORW_10 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW11 PORW_10 VSS PORW_11 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW12 PORW_11 VSS PORW_12 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORW13 PORW_12 VSS PORF VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORFP PORFO PORF VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORFN PORFO PORF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* both up, then the delay
XPORDP1 PORNOK PORRO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPORDP2 PORNOK PORFO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPORDN1 PORNOK PORRO PORD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORDN2 PORD PORFO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORSP PORSET PORNOK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPORSN2 PORSET PORNOK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRPOR PORSET PORA VSS rhigh w=0.5u l=7u $ 21 kohm into 150 fF, about 4 ns to PORB's trip
XCPOR PORA VSS cap_cmim w=10u l=10u
XPORCLR PORA PORNOK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ empties PORA at once when either detector drops
XPORP1 PORB PORA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratioed against its NMOS, so PORB sits high on a low rail
XPORN1 PORB PORA VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPORP2 PORN PORB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the sequencer's reset pins
XPORN2 PORN PORB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
