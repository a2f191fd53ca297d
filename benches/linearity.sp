seitia 100 uA return pulse
.include ../circuits/seitia.sp
.include load.sp

* photodiode, 1 ns pulse with 100 ps edges from 2 ns
Iphoto 0 inp dc 0 ac 1 pulse(0 100u 2n 100p 100p 900p 100n)
Cpd inp 0 150f

* front end and its loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage
Vdd vdd 0 {vdd}

.control
set num_threads=1

* midband transimpedance
ac lin 1 100meg 100meg
let zt_ohm = mag(v(outp) - v(outn))
wrdata zt.dat zt_ohm

* 100 uA pulse
tran 2p 6n
let out_v = v(outp) - v(outn)
wrdata pulse100.dat out_v
.endc
.end
