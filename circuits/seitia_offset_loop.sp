* seitia offset loop and output servo
.subckt seitia_offset_loop d3m d3r inp inr outp outn gbp gbn ota sgate sota sgate2 vbn vdd vss

* Mirror vbn into the local reference
XMb pbias vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 of the bias diode, about 9.5 uA
XMp1 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate bias for every PMOS source in the block
XMp2 nref pbias np2 vdd sg13_lv_pmos w=4.4u l=1u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u $ about 5 uA into the sink reference
XRp2 vdd np2 vss rppd w=0.5u l=34.3u $ 17.8 kOhm, the standing current then rises less from ss_hot to ff_cold
XMr nref nref nrs vss sg13_lv_nmos w=0.7u l=0.4u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ one twentieth of a sink
XRr nrs vss vss rppd w=0.5u l=50.3u $ 26 kOhm, twenty times the sink resistor

* Sink the input currents
* The standing current is about 108 uA at tt and 81 uA at ss_cold, which covers four sigma (75 uA)
* of the chain offset referred to inp. The sink gm rests mostly on its source resistors, because
* the crossing follows it and a bare device's gm spreads 1.7 times from ss_hot to ff_cold.
XMsm inp sgate ssx vss sg13_lv_nmos w=14u l=0.4u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ 0.23 V across it at the ff_hot ceiling (233 uA), about 10 fF on inp
XRsx ssx ssm vss rppd w=2u l=7u $ 940 Ohm, with XRsm the most that the ff_hot ceiling leaves room for
XRsm ssm vss vss rppd w=2u l=2.5u $ 360 Ohm, the offset testbench reads the sink current across it
XMsf inr fgate sfx vss sg13_lv_nmos w=14u l=0.4u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ matches XMsm
XRsfx sfx sfs vss rppd w=2u l=7u $ matches XRsx
XRsf sfs vss vss rppd w=2u l=2.5u $ matches XRsm

* Filter the fixed sink gate
* XCf equals the dominant cap on the main sink gate, so both gates rest on the same cap to vss.
XRf nref fgate vss rhigh w=0.5u l=338u $ 1 MOhm, about 170 kHz with XCf
XCf fgate vss cap_cmim w=24.7u l=24.7u $ matches XCd

* Low-pass the chain outputs
XRlm d3m fm vss rhigh w=0.5u l=50.6u $ 150 kOhm, light against the 200 Ohm stage load
XClm fm vss cap_cmim w=35.3u l=35.3u $ 1.9 pF, pole near 510 kHz at tt, 3.4 times the highest crossing at ff_cold
XRlr d3r fr vss rhigh w=0.5u l=50.6u $ matches XRlm
XClr fr vss cap_cmim w=35.3u l=35.3u $ matches XClm

* Compare the chain outputs
* The NMOS pair sits at the chain's DC level, 0.57 to 0.74 V, and keeps about 0.2 V across its tail,
* 0.1 V at ff_cold, where the chain sits lowest.
* Its own output resistance is poor at these currents, so it drives PMOS diodes and the output
* is taken from two mirrors. The degeneration narrows the spread of the crossing over the corners.
* The OTA's systematic offset sets the d3m - d3r difference that the supply rejection rests on, so
* the PMOS mirrors are long, which holds that difference in the dark within about 4 mV.
XMt otail vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.75 uA tail at tt
XM1 po fr od1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, VGS about 0.25 V
XM2 pn fm od2 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM1
XRd1 od1 otail vss rhigh w=0.5u l=175u $ 520 kOhm, gm times R 3 (ff_hot) to 6 (ss_cold)
XRd2 od2 otail vss rhigh w=0.5u l=175u $ matches XRd1
XM3 po po vdd vdd sg13_lv_pmos w=9u l=12u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ long for output resistance, wide to leave the pair 0.2 V at ss_hot
XM4 pn pn vdd vdd sg13_lv_pmos w=9u l=12u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ matches XM3
XM5 ota po vdd vdd sg13_lv_pmos w=9u l=12u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ matches XM3
XM6 nd pn vdd vdd sg13_lv_pmos w=9u l=12u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ matches XM3
XM7 nd nd ne7 vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for output resistance
XRe7 ne7 vss vss rhigh w=0.5u l=101u $ 300 kOhm, lifts the output resistance of XM8
XM8 ota nd ne8 vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XM7
XRe8 ne8 vss vss rhigh w=0.5u l=101u $ matches XRe7
XCd ota vss cap_cmim w=24.7u l=24.7u $ 0.93 pF dominant pole

* Sense outp - outn
XRsp outp sp vss rhigh w=0.5u l=67.5u $ 200 kOhm, a few fF on the output
XCsp sp vss cap_cmim w=36.5u l=36.5u $ 2 pF, with the pair's gates a pole well above the crossing
XRsn outn sn vss rhigh w=0.5u l=67.5u $ matches XRsp
XCsn sn vss cap_cmim w=36.5u l=36.5u $ matches XCsp

* Amplify the output offset
* The output offset is left at this OTA's own offset, so the pair is large and the NMOS mirror
* is degenerated. The PMOS pair runs from its own n-wells to take the 0.43 V outputs at ss_cold.
XMst stail pbias vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.26 uA tail, sets a low gm
XMs1 sdiode sp stail stail sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 0.25 mV sigma of threshold
XMs2 sota sn stail stail sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matches XMs1
XMs3 sdiode sdiode se3 vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror, 1.4 mV sigma before degeneration
XRs3 se3 vss vss rhigh w=0.5u l=676u $ 2 MOhm, 0.25 V drop cuts the mirror's share of the offset
XMs4 sota sdiode se4 vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMs3
XRs4 se4 vss vss rhigh w=0.5u l=676u $ matches XRs3
XCs sota vss cap_cmim w=70u l=70u $ 7.4 pF dominant pole, crossing 11 to 33 kHz

* Copy the servo mirror
* XMg2 takes its gate from a copy of the OTA mirror rather than from sdiode. Driven from sdiode,
* gbn would follow outp with a gain above one and turn the servo into positive feedback.
XMs5 sref pbias vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the servo tail
XMs6 sref sref se6 vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMs3
XRs6 se6 vss vss rhigh w=0.5u l=676u $ matches XRs3

* Drive the follower gate bias
* Each driver is ten mirror copies with a tenth of the resistor, so gbp and gbn sit about 0.1 V
* below vdd and follow it. The degeneration sets the stage gain near 0.3 and keeps the crossing low.
XMg1 gbp sgate2 ge1 vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ ten times XMs3, 1.4 uA
XRg1 ge1 vss vss rhigh w=0.5u l=67.6u $ 200 kOhm, a tenth of XRs3
XMg2 gbn sref ge2 vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matches XMg1
XRg2 ge2 vss vss rhigh w=0.5u l=67.6u $ matches XRg1
XRl1 vdd gbp vss rhigh w=0.5u l=24u $ 71 kOhm, 0.1 V at 1.4 uA
XRl2 vdd gbn vss rhigh w=0.5u l=24u $ matches XRl1

* Load the inner nets
XC1 pbias vss cparasitic c=2f $ short net
XC2 nref vss cparasitic c=2f $ short net
XC3 nrs vss cparasitic c=2f $ short net
XC4 ssm vss cparasitic c=2f $ short net
XC5 sfs vss cparasitic c=2f $ short net
XC6 fgate vss cparasitic c=2f $ short net
XC7 sgate vss cparasitic c=2f $ short net
XC8 fm vss cparasitic c=2f $ short net
XC9 fr vss cparasitic c=2f $ short net
XC10 otail vss cparasitic c=2f $ short net
XC11 od1 vss cparasitic c=2f $ short net
XC12 od2 vss cparasitic c=2f $ short net
XC13 po vss cparasitic c=2f $ short net
XC14 pn vss cparasitic c=2f $ short net
XC15 nd vss cparasitic c=2f $ short net
XC16 ne7 vss cparasitic c=2f $ short net
XC17 ne8 vss cparasitic c=2f $ short net
XC18 ota vss cparasitic c=2f $ short net
XC19 sp vss cparasitic c=2f $ short net
XC20 sn vss cparasitic c=2f $ short net
XC21 stail vss cparasitic c=2f $ short net
XC22 sdiode vss cparasitic c=2f $ short net
XC23 se3 vss cparasitic c=2f $ short net
XC24 se4 vss cparasitic c=2f $ short net
XC25 sota vss cparasitic c=2f $ short net
XC26 sgate2 vss cparasitic c=2f $ short net
XC27 sref vss cparasitic c=2f $ short net
XC28 se6 vss cparasitic c=2f $ short net
XC29 ge1 vss cparasitic c=2f $ short net
XC30 ge2 vss cparasitic c=2f $ short net
XC31 gbp vss cparasitic c=2f $ short net
XC32 gbn vss cparasitic c=2f $ short net
XC33 np2 vss cparasitic c=2f $ short net
XC34 ssx vss cparasitic c=2f $ short net
XC35 sfx vss cparasitic c=2f $ short net
.ends seitia_offset_loop
