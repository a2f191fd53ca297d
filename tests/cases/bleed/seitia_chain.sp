* seitia chain with bleeds
.include seitia_stage.sp

.subckt seitia_chain in d1 f1 d2 f2 d3 f3 vb1 vb2 vb3 vdd vss
X1 in d1 f1 vb1 vdd vss seitia_stage w=148.2u ng=60 rlw=7.2u rll=4.55u rfw=2u rfl=14.5u rpw=2u rpl=0.6u bw=8u
X2 d1 d2 f2 vb2 vdd vss seitia_stage w=87.38u ng=34 rlw=6.3u rll=4.55u rfw=2u rfl=40u rpw=1u rpl=3u bw=4u
X3 d2 d3 f3 vb3 vdd vss seitia_stage w=43.74u ng=18 rlw=3u rll=4.61u rfw=2u rfl=30u rpw=1u rpl=2u bw=4u

* wire loads on the nets that leave the chain
XC1 d1 vss cparasitic c=10f
XC2 f1 vss cparasitic c=10f
XC3 d2 vss cparasitic c=10f
XC4 f2 vss cparasitic c=10f
XC5 d3 vss cparasitic c=10f
XC6 f3 vss cparasitic c=10f
XC7 in vss cparasitic c=10f
.ends seitia_chain
