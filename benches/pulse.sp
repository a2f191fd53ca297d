seitia return pulses
.include ../circuits/seitia.sp
.include load.sp

* photodiode, 1 ns pulse with 100 ps edges from 2 ns
Iphoto 0 inp dc 0 ac 1 pulse(0 10u 2n 100p 100p 900p 100n)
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

* 10 uA pulse
tran 2p 6n
let out_v = v(outp) - v(outn)
wrdata pulse10.dat out_v

* 50 uA pulse
alter @iphoto[pulse] = [ 0 50u 2n 100p 100p 900p 100n ]
tran 2p 6n
let out_v = v(outp) - v(outn)
wrdata pulse50.dat out_v

* 10 uA step for the overshoot
alter @iphoto[pulse] = [ 0 10u 2n 100p 100p 20n 100n ]
tran 2p 8n
let out_v = v(outp) - v(outn)
wrdata step10.dat out_v
.endc
.end
