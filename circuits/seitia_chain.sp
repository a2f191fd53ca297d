* seitia three-stage chain
.include seitia_stage.sp

.subckt seitia_chain in d1 f1 d2 f2 d3 f3 vdd vss

* stage 1, transimpedance
* 148 um at about 22 uA/um keeps gm/ID near 10 /V. The 132 ohm feedback (55 ohm rsil, 77 ohm
* rhigh) sets about 42 dBOhm and keeps L1 under 2 nH.
X1 in d1 f1 vdd vss seitia_stage w=148.2u ng=60 rlw=7.2u rll=4.55u rfw=2u rfl=14.5u rhw=13u rhl=0.61u

* stage 2, open loop in all but name
* Its 1.3 kohm feedback mostly sets the DC level, so stage 2 drives stage 3's low input
* resistance as a transconductor.
X2 d1 d2 f2 vdd vss seitia_stage w=87.38u ng=34 rlw=6.3u rll=4.55u rfw=2u rfl=157.3u rhw=1.5u rhl=0.71u

* stage 3, drives the buffer
X3 d2 d3 f3 vdd vss seitia_stage w=43.74u ng=18 rlw=3u rll=4.61u rfw=2u rfl=101.8u rhw=2u rhl=0.61u

* wire loads on the nets that leave the core for the spirals
XC1 d1 vss cparasitic c=10f
XC2 f1 vss cparasitic c=10f
XC3 d2 vss cparasitic c=10f
XC4 f2 vss cparasitic c=10f
XC5 d3 vss cparasitic c=10f
XC6 f3 vss cparasitic c=10f
XC7 in vss cparasitic c=10f
.ends seitia_chain
