* seitia three-stage chain
.include seitia_stage.sp

.subckt seitia_chain in d1 f1 d2 f2 d3 f3 vb1 vb2 vdd vss

* stage 1, transimpedance
* 159.69 um at the reference density of about 28 uA/um. The 198 ohm feedback keeps R - 1/Gm
* under the 194 ohm at which the feedback zero stays real, so stage 1 has a cancelling spiral.
X1 in d1 f1 vdd vss seitia_stage w=159.69u ng=64 rlw=6.4u rll=7.908u rfw=2u rfl=7.216u rpw=2u rpl=1.025u

* stage 2, gain
* Its 749 ohm feedback is light, so stage 2 drives stage 3 mostly as a transconductor.
X2 d1 d2 f2 vdd vss seitia_stage w=95.27u ng=38 rlw=3.8u rll=4.406u rfw=2u rfl=30.974u rpw=2u rpl=4.643u

* stage 3, drives the buffer and the offset loop
X3 d2 d3 f3 vdd vss seitia_stage w=38.69u ng=16 rlw=1.5u rll=1.652u rfw=2u rfl=132.780u rpw=2u rpl=20.144u

* Bleed the first two drains
* Each bleed carries the part of the stage current that the load cannot at low supply, so the
* load can be larger than the headroom alone allows. Its gate is held to vdd by the servo's cap.
XB1 d1 vb1 vdd vdd sg13_lv_pmos w=188.8u l=0.13u ng=38 as=37.36p ad=35.87p ps=213.8u pd=203.2u $ up to about 15 uA/um at ss_cold with 0.35 V across it
XB2 d2 vb2 vdd vdd sg13_lv_pmos w=87.1u l=0.13u ng=18 as=18p ad=16.55p ps=104.2u pd=93.94u $ same density as XB1
.ends seitia_chain
