seitia idle power
.include ../circuits/seitia.sp
.include load.sp

* photodiode, dark
Iphoto 0 inp dc 0
Cpd inp 0 150f

* front end and its loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vload 0 seitia_next_stage
Xloadn outn vload 0 seitia_next_stage

* The loads draw from their own supply, so only the IP is counted.
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

.control
set num_threads=1
tran 1n 2u
let supply_ma = -i(vdd) * 1000
wrdata power.dat supply_ma
.endc
.end
