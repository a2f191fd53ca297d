* seitia bias
.subckt seitia_bias vbn vref vpgo vpg vdd vss

* Hold the stage copy at constant gm
* XM1 is a copy of the stage device at the stage density. The OTA keeps the drains of XM1
* and XM2 equal, so the loop settles where gm1 times XRB is fixed by the density ratio of 16
* alone (four times the width at a quarter of the current), and the short channel's
* drain-voltage sensitivity drops out.
* The loop multiplies XM1's threshold mismatch by about 2.3 on its way to vref, and every stage
* runs at vref, so XM1 sets most of the chain's gain spread over mismatch. It is therefore four
* times the first sizing's width, which cost 0.3 mW.
XM1 vref vref vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=5.2p ad=3.8p ps=23.5u pd=23.04u $ 2.5 um fingers like the stages, about 470 uA, 2.4 mV sigma of threshold
XM2 n2 vref ns vss sg13_lv_nmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u $ four times XM1 in the same fingers, at a quarter of its current
* Let the stage gm rise with heat and fast passives
* Half of the 1.44 kOhm reference is rhigh, whose -2300 ppm/K and wide process spread lower it by
* 15 % at 105 C with fast passives, where the rppd feedback and loads are lowest, while at ss_hot
* its heat and slow passives nearly cancel. A larger share starves stage 3 of headroom at 1.32 V
* and -40 C with slow passives, where it raises the reference as much.
XRB nr vss vss rppd w=2u l=5.28u $ 0.72 kOhm at tt
XRH ns nr vss rhigh w=4u l=1.96u $ 0.72 kOhm at tt, the 1.44 kOhm total keeps the density at tt
XM3 vref vpg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ four times XM4, for the 4 to 1 current ratio
XM4 n2 vpg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ a quarter of XM3, about 117 uA

* Compare the two drains
XMt otail vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 2.5 uA tail
XMa da n2 otail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion
XMb vpgo vref otail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMa
XMc da da vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMd vpgo da vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMc
XCc vpgo vdd cap_cmim w=40u l=40u $ dominant pole, holds vpg to vdd; four times the area for the wider XM3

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
