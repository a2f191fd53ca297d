seitia core transimpedance
.include ../circuits/seitia.sp
.include load.sp

* photodiode on the main input
Iphoto 0 inp dc 0 ac 1
Cpd inp 0 150f

* whole front end, so the core sees its own spirals, servos and loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
ac dec 20 10meg 1g
meas ac zt_main_dbohm find vdb(xdut.xopen.d3m) at=100meg
.endc
.end
