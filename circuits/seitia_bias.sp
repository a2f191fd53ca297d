* seitia beta-multiplier bias
.subckt seitia_bias vbn vdd vss

* Set the current with the NMOS pair
XM1 vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ moderate inversion at 20 uA, a copy stays saturated down to 0.1 V at ss_cold
XM2 vbp vbn nr vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ four times XM1 in the same 5 um fingers, K = 4
XR1 nr vss vss rppd w=1u l=13.5u $ about 3.5 kOhm for 20 uA at tt with K = 4

* Mirror through the PMOS pair
XM3 vbn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ VSG near 0.5 V leaves XM2 about 0.48 V at 1.08 V
XM4 vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matches XM3

* Start from the zero-current state
XS1 sense vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, 0.6 to 1.8 uA standing current
XS2 sense vbn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tens of times stronger than XS1, holds sense within 40 mV of vss
XS3 vbp sense vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, it conducts only until the reference runs

* Decouple vbn
* The loop leaves vbn about 30 dB below the supply ripple at low frequency. The cap rolls that
* off from about 10 MHz (6 dB lower at 100 MHz with a 1 mA tail on vbn) and holds vbn against
* the tail drains that couple onto it through Cgd.
XC1 vbn vss cap_cmim w=36u l=36u $ 1.9 pF buys the 6 dB for about 1300 um2

* Load the inner nets
XC2 vbp vss cparasitic c=2f $ short net
XC3 nr vss cparasitic c=2f $ short net
XC4 sense vss cparasitic c=2f $ short net
.ends seitia_bias
