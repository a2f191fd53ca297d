seitia input noise
.include ../circuits/seitia.sp
.include load.sp

* photodiode
Iphoto 0 inp dc 0 ac 1
Cpd inp 0 150f

* front end and its loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage
Vdd vdd 0 {vdd}

.control
set num_threads=1
op

* midband transimpedance
ac lin 1 100meg 100meg
let zt_ohm = mag(v(outp) - v(outn))
wrdata zt.dat zt_ohm

* output noise density
noise v(outp, outn) Iphoto dec 50 1meg 5g
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
