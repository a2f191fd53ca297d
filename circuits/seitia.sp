* seitia front end
.include seitia_core.sp
.include seitia_spiral.sp
.include seitia_offset_loop.sp
.include seitia_buffer.sp

* Open both loops
* Each loop is cut between its OTA output and the gate that it drives (ota to sgate for the offset
* loop, sota to sgate2 for the output servo), so that the loop testbench can drive either gate.
.subckt seitia_open inp outp outn ota sgate sota sgate2 vdd vss

* core
Xcore inp inr d1m f1m d2m f2m d3m f3m d1r f1r d2r f2r d3r f3r vbn vdd vss seitia_core

* spirals, main then replica
XL1m f1m inp vss seitia_spiral l=1.59n
XL2m f2m d1m vss seitia_spiral l=0.39n
XL3m f3m d2m vss seitia_spiral l=0.33n
XL1r f1r inr vss seitia_spiral l=1.59n
XL2r f2r d1r vss seitia_spiral l=0.39n
XL3r f3r d2r vss seitia_spiral l=0.33n

* offset loop and output buffer
Xloop d3m d3r inp inr outp outn gbp gbn ota sgate sota sgate2 vbn vdd vss seitia_offset_loop
Xbuffer d3m d3r outp outn gbp gbn vbn vdd vss seitia_buffer
.ends seitia_open

* Close both loops
.subckt seitia inp outp outn vdd vss
Xopen inp outp outn ota ota sota sota vdd vss seitia_open
.ends seitia
