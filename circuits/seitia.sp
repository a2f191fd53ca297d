* seitia front end
.include seitia_core.sp
.include seitia_spiral.sp
.include seitia_offset_loop.sp
.include seitia_buffer.sp
.include seitia_servo.sp

* Open every loop
* Each loop is cut between its OTA output and the gate that it drives, so that the loop testbench
* can drive either side: ota to sgate for the offset loop, sota to sgate2 for the output servo,
* vbo1 and vbo2 to vb1 and vb2 for the stage servos, vpgo to vpg for the bias.
.subckt seitia_open inp outp outn ota sgate sota sgate2 vbo1 vbo2 vb1 vb2 vpgo vpg vdd vss

* core
Xcore inp inr d1m f1m d2m f2m d3m f3m d1r f1r d2r f2r d3r f3r vb1 vb2 vbn vref vpgo vpg vdd vss seitia_core

* spirals, main then replica
* L1 is the derived value from the chain model (make inductors): the exact cancellation value at tt
* with this level's wire loads and the drawn core's wiring, 5.35 nH, lowered by the factor 0.83 at
* which the whole front end's step overshoots by at most 8 % at every corner. Stages 2 and 3 feed
* back through more than 194 ohm, where no spiral can cancel a pole, so theirs are the smallest
* that the model takes.
XL1m f1m inp vss seitia_spiral l=4.44n
XL2m f2m d1m vss seitia_spiral l=0.30n
XL3m f3m d2m vss seitia_spiral l=0.30n
XL1r f1r inr vss seitia_spiral l=4.44n
XL2r f2r d1r vss seitia_spiral l=0.30n
XL3r f3r d2r vss seitia_spiral l=0.30n

* offset loop, output buffer and stage servos
Xloop d3m d3r inp inr outp outn gbp gbn ota sgate sota sgate2 vbn vdd vss seitia_offset_loop
Xbuffer d3m d3r outp outn gbp gbn vbn vdd vss seitia_buffer
Xservo d1m d1r d2m d2r vbo1 vbo2 vref vbn vdd vss seitia_servo

* Load the nets that leave the core
* No layout draws these nets, so their estimated loads stay here when the core is extracted.
XW1 inp vss cparasitic c=10f
XW2 inr vss cparasitic c=10f
XW3 d1m vss cparasitic c=10f
XW4 f1m vss cparasitic c=10f
XW5 d2m vss cparasitic c=10f
XW6 f2m vss cparasitic c=10f
XW7 d3m vss cparasitic c=10f
XW8 f3m vss cparasitic c=10f
XW9 d1r vss cparasitic c=10f
XW10 f1r vss cparasitic c=10f
XW11 d2r vss cparasitic c=10f
XW12 f2r vss cparasitic c=10f
XW13 d3r vss cparasitic c=10f
XW14 f3r vss cparasitic c=10f
XW15 vb1 vss cparasitic c=10f
XW16 vb2 vss cparasitic c=10f
XW17 vbn vss cparasitic c=10f
XW18 vref vss cparasitic c=10f
XW19 vpg vss cparasitic c=10f
.ends seitia_open

* Close every loop
.subckt seitia inp outp outn vdd vss
Xopen inp outp outn ota ota sota sota vb1 vb2 vb1 vb2 vpg vpg vdd vss seitia_open
.ends seitia
