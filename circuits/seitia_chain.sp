* seitia three-stage chain
.include seitia_stage.sp

.subckt seitia_chain in d1 f1 d2 f2 d3 f3 vb1 vb2 vdd vss

* stage 1, transimpedance
* 193.32 um, from tools/chain_search.py with the drawn core's wiring estimated. The 152 ohm feedback
* keeps R - 1/Gm under the 194 ohm at which the feedback zero stays real, so stage 1 has a
* cancelling spiral.
X1 in d1 f1 vdd vss seitia_stage w=193.32u ng=78 rlw=7.7u rll=10.051u rfw=2u rfl=5.270u rpw=2u rpl=0.729u

* stage 2, gain
* Its 992 ohm feedback is light, so stage 2 drives stage 3 mostly as a transconductor. Its 262 ohm
* load keeps d2 from rising past stage 3's headroom at 1.32 V, where its bleed is off.
X2 d1 d2 f2 vdd vss seitia_stage w=120.29u ng=48 rlw=4.8u rll=4.569u rfw=2u rfl=41.452u rpw=2u rpl=6.238u

* stage 3, drives the buffer and the offset loop
* Its rsil is 1 um wide, because the string's body capacitance lands on d3 through the rsil's few
* hundred ohms, and at 2 um it cost about 0.2 GHz at ss_hot.
X3 d2 d3 f3 vdd vss seitia_stage w=46.79u ng=18 rlw=1.9u rll=2.497u rfw=1u rfl=51.157u rpw=2u rpl=15.625u

* Bleed the first two drains
* Each bleed carries the part of the stage current that the load cannot at low supply, so the
* load can be larger than the headroom alone allows. Its gate is held to vdd by the servo's cap.
XB1 d1 vb1 vdd vdd sg13_lv_pmos w=206.3u l=0.13u ng=42 as=40.67p ad=39.2p ps=232.7u pd=222.3u $ about 17 uA/um at 0.38 V across it, wide enough that the servo keeps vb1 near 0.4 V at ss_hot_bcs
XB2 d2 vb2 vdd vdd sg13_lv_pmos w=87.2u l=0.13u ng=18 as=18.02p ad=16.57p ps=104.3u pd=94.04u $ same density as XB1
.ends seitia_chain
