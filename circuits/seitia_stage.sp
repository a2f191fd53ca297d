* seitia gain stage
* The spiral sits outside, from fb to in, so that one of its substrate shunts lands on the
* low-impedance input node. An rhigh piece in series with the rsil cancels the rsil's
* +3100 ppm/K, which otherwise walks the feedback zero off the pole it cancels.
.subckt seitia_stage in out fb vdd vss w=20u ng=8 rlw=6u rll=5u rfw=2u rfl=40u rhw=2u rhl=1u
.param wf={w/ng}

* gain device, even finger count so both ends are source
XM1 out in vss vss sg13_lv_nmos w={w} l=0.13u ng={ng}
+ as={wf*(2*0.34u+(ng-2)/2*0.38u)} ad={wf*ng*0.38u/2}
+ ps={2*(wf*(2+(ng-2)/2)+2*0.34u+(ng-2)/2*0.38u)} pd={(wf+0.38u)*ng}

* load and feedback resistors
XRL vdd out vss rppd w={rlw} l={rll}
XRF out fh vss rsil w={rfw} l={rfl}
XRH fh fb vss rhigh w={rhw} l={rhl}

* wire loads
XC1 out vss cparasitic c=2f
XC2 fb vss cparasitic c=2f
.ends seitia_stage
