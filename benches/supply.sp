seitia supply rejection
.include ../circuits/seitia.sp
.include load.sp

* photodiode, dark
Iphoto 0 inp dc 0
Cpd inp 0 150f

* front end and its loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage

* supply with its ripple source in series
Vdd vsupply 0 {vdd}
Vripple vdd vsupply dc 0 ac 1

.control
set num_threads=1
op
ac dec 50 1meg 1g
let gain_db = db(v(outp) - v(outn))
wrdata supply.dat gain_db
.endc
.end
