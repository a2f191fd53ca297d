* seitia core
.include seitia_chain.sp
.include seitia_bias.sp

.subckt seitia_core inp inr d1m f1m d2m f2m d3m f3m d1r f1r d2r f2r d3r f3r vb1 vb2 vbn vref vpgo vpg vdd vss

* main chain, fed by the photodiode at inp
Xmain inp d1m f1m d2m f2m d3m f3m vb1 vb2 vdd vss seitia_chain

* replica chain with the photodiode's dummy, 10u x 10u for 150 fF
Xreplica inr d1r f1r d2r f2r d3r f3r vb1 vb2 vdd vss seitia_chain
XCdummy inr vss cap_cmim w=10u l=10u

* bias
Xbias vbn vref vpgo vpg vdd vss seitia_bias
.ends seitia_core
