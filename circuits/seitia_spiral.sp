* seitia spiral inductor
* Lumped pi model. Everything but Rsi scales with l and Rsi with 1/l, so Q stays near 9 at 4 GHz.
* The substrate is a port of its own so that no hidden global node ties the shunts to ground.
.subckt seitia_spiral a b sub l=3n
.param k={l/3n}

* series branch
Ls a mid {l}
Rs mid b {8*k}
Cs a b {20f*k}

* oxide and substrate at port a
Coxa a na {100f*k}
Rsia na sub {1k/k}
Csia na sub {2f*k}

* oxide and substrate at port b
Coxb b nb {100f*k}
Rsib nb sub {1k/k}
Csib nb sub {2f*k}
.ends seitia_spiral
