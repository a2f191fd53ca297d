seitia bandwidth with the spirals shorted
.include ../circuits/seitia.sp
.include load.sp

* photodiodes
Iphoto 0 inp dc 0 ac 1
Cpd inp 0 150f
Iphotos 0 inps dc 0 ac 1
Cpds inps 0 150f

* front end as drawn, and a copy with its spirals shorted
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage
Xshort inps outps outns vdd 0 seitia
Xloadps outps vdd 0 seitia_next_stage
Xloadns outns vdd 0 seitia_next_stage
Vdd vdd 0 {vdd}

* short each spiral's series branch, leaving its port shunts in place
Vshort1m xshort.xopen.f1m inps 0
Vshort2m xshort.xopen.f2m xshort.xopen.d1m 0
Vshort3m xshort.xopen.f3m xshort.xopen.d2m 0
Vshort1r xshort.xopen.f1r xshort.xopen.inr 0
Vshort2r xshort.xopen.f2r xshort.xopen.d1r 0
Vshort3r xshort.xopen.f3r xshort.xopen.d2r 0

.control
set num_threads=1
op
ac dec 50 1meg 30g
let zt_db = db(v(outp) - v(outn))
let zt_shorted_db = db(v(outps) - v(outns))
wrdata ac.dat zt_db zt_shorted_db
.endc
.end
