seitia ac response
.include ../circuits/seitia.sp
.include load.sp

* photodiode
Iphoto 0 inp dc 0 ac 1
Cpd inp 0 150f

* front end and its loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vload 0 seitia_next_stage
Xloadn outn vload 0 seitia_next_stage

* The loads draw from their own supply, so the supply current is the IP's alone.
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

.control
set num_threads=1
op

* headroom: drops across the main chain's loads, and the output common-mode level
* Each bleed runs from vdd to its drain beside the load, so its source-drain voltage is the load's
* drop. Its source-gate voltage and its gate's level above vss show how far the servo OTA's output
* sits from either rail.
let load1_v = v(vdd) - v(xdut.xopen.d1m)
let load2_v = v(vdd) - v(xdut.xopen.d2m)
let load3_v = v(vdd) - v(xdut.xopen.d3m)
let out_cm_v = (v(outp) + v(outn)) / 2
echo "load1_v = $&load1_v"
echo "load2_v = $&load2_v"
echo "load3_v = $&load3_v"
echo "out_cm_v = $&out_cm_v"
let bleed1_vsg_v = v(vdd) - v(xdut.vb1)
let bleed2_vsg_v = v(vdd) - v(xdut.vb2)
let vb1_v = v(xdut.vb1)
let vb2_v = v(xdut.vb2)
echo "bleed1_vsg_v = $&bleed1_vsg_v"
echo "bleed2_vsg_v = $&bleed2_vsg_v"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
let supply_ma = -i(vdd) * 1000
echo "supply_ma = $&supply_ma"

ac dec 50 1meg 30g
let zt_db = db(v(outp) - v(outn))
wrdata ac.dat zt_db
.endc
.end
