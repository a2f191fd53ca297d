* seitia core with the main chain alone
.include seitia_chain.sp

.subckt seitia_core inp d1m f1m d2m f2m d3m f3m vb1 vb2 vb3 vdd vss
Xmain inp d1m f1m d2m f2m d3m f3m vb1 vb2 vb3 vdd vss seitia_chain
.ends seitia_core
