* seitia gain stage with a current bleed
* The bleed's gate vb is held at AC ground and decoupled to vdd, and the feedback resistor is an
* rsil in series with an rppd.
.subckt seitia_stage in out fb vb vdd vss w=20u ng=8 rlw=6u rll=5u rfw=2u rfl=40u rpw=2u rpl=1u bw=4u
.param wf={w/ng}

* gain device and bleed
XM1 out in vss vss sg13_lv_nmos w={w} l=0.13u ng={ng}
+ as={wf*(2*0.34u+(ng-2)/2*0.38u)} ad={wf*ng*0.38u/2}
+ ps={2*(wf*(2+(ng-2)/2)+2*0.34u+(ng-2)/2*0.38u)} pd={(wf+0.38u)*ng}
XMB out vb vdd vdd sg13_lv_pmos w={bw} l=0.13u ng=1 as={bw*0.34u} ad={bw*0.34u} ps={2*bw+0.68u} pd={2*bw+0.68u}
XCB vb vdd cap_cmim w=5u l=5u

* load and feedback resistors
XRL vdd out vss rppd w={rlw} l={rll}
XRF out fh vss rsil w={rfw} l={rfl}
XRP fh fb vss rppd w={rpw} l={rpl}

* wire loads
XC1 out vss cparasitic c=2f
XC2 fb vss cparasitic c=2f
.ends seitia_stage
