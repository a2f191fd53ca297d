* seitia bias
.subckt seitia_bias vbn vref vpgo vpg vdd vss

* Hold the stage copy at constant gm
* XM1 is a copy of the stage device at the stage density. The OTA keeps the drains of XM1
* and XM2 equal, so the loop settles where gm1 times XRB is fixed by K = 4 alone, and the
* short channel's drain-voltage sensitivity drops out.
XM1 vref vref vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=7.36u pd=5.76u $ two 2.5 um fingers like the stages, about 100 uA
XM2 n2 vref ns vss sg13_lv_nmos w=20u l=0.13u ng=8 as=5.2p ad=3.8p ps=23.5u pd=23.04u $ K = 4 in the same fingers
XRB ns vss vss rppd w=2u l=6.256u $ about 846 ohm, the search's fitted law for 23.3 uA/um; an rppd like the stage loads
XM3 vref vpg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ equal sources for both branches
XM4 n2 vpg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matches XM3

* Compare the two drains
XMt otail vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 2.5 uA tail
XMa da n2 otail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion
XMb vpgo vref otail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMa
XMc da da vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMd vpgo da vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMc
XCc vpgo vdd cap_cmim w=20u l=20u $ dominant pole, holds vpg to vdd

* Mirror the reference for the other blocks
XM5 vbn vpg vdd vdd sg13_lv_pmos w=4.3u l=1u ng=1 as=1.46p ad=1.46p ps=9.28u pd=9.28u $ about 33 uA
XMn vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ the diode that the other blocks copy

* Start from the zero-current state
XS1 sense vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up
XS2 sense vbn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds sense low once vbn runs
XS3 vpg sense vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the sources on

* Decouple the outputs
XC1 vbn vss cap_cmim w=36u l=36u $ 1.9 pF
XC2 vref vss cap_cmim w=20u l=20u $ 0.6 pF
.ends seitia_bias
