* seitia front end with bleeds
.include seitia_core.sp
.include seitia_spiral.sp

.subckt seitia_open inp d3m vb1 vb2 vb3 vdd vss
Xcore inp d1m f1m d2m f2m d3m f3m vb1 vb2 vb3 vdd vss seitia_core
XL1m f1m inp vss seitia_spiral l=1.2n
XL2m f2m d1m vss seitia_spiral l=0.6n
XL3m d2m f3m vss seitia_spiral l=0.5n
.ends seitia_open
