* seitia gain stage
* The spiral sits outside, from fb to in, so that one of its substrate shunts lands on the
* low-impedance input node. The feedback resistor is mostly rppd, the family of the load, so
* the two move together over the corners, with the rsil piece that the technique asks for.
.subckt seitia_stage in out fb vdd vss w=20u ng=8 rlw=2u rll=4u rfw=2u rfl=1u rpw=2u rpl=2u
.param wf={w/ng}

* gain device, even finger count so both ends are source
XM1 out in vss vss sg13_lv_nmos w={w} l=0.13u ng={ng}
+ as={wf*(2*0.34u+(ng-2)/2*0.38u)} ad={wf*ng*0.38u/2}
+ ps={2*(wf*(2+(ng-2)/2)+2*0.34u+(ng-2)/2*0.38u)} pd={(wf+0.38u)*ng}

* load and feedback resistors
XRL vdd out vss rppd w={rlw} l={rll}
XRF out fh vss rsil w={rfw} l={rfl}
XRP fh fb vss rppd w={rpw} l={rpl}
.ends seitia_stage
