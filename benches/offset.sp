* seitia output offset after the loops settle
.include ../circuits/seitia.sp
.include load.sp

Vdd vdd 0 {vdd}

* Keep the photodiode dark
Iph 0 inp 0
Cpd inp 0 150f

* Load the front end
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage

* Measure the resistor values
* The main sink's current is read as the voltage across its degeneration resistor, and the load
* current as the voltage across the load's rppd. These copies, at the same corner, give both
* resistances to within the mismatch of each pair.
Iprobe 0 probe 100u
XRprobe probe 0 0 rppd w=2u l=2.5u
Iprobel 0 probel 100u
XRprobel probel 0 0 rppd w=1u l=3.6u

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xdut.xopen.d3m) v(xdut.xopen.d3r) v(xdut.ota) v(xdut.sota)
save v(xdut.xopen.xloop.ssm) v(probe) v(xloadn.drain) v(probel)

* Settle both loops
* The output servo is the slower loop, with a unity-gain frequency of 10 kHz or more, so 200 us
* covers several of its time constants even from an operating point found by a transient.
echo "offset: transient of 200 us"
tran 0.5u 200u

* Average the last 20 us
meas tran outp_v avg v(outp) from=180u to=200u
meas tran outn_v avg v(outn) from=180u to=200u
meas tran outp_early avg v(outp) from=160u to=180u
meas tran outn_early avg v(outn) from=160u to=180u
meas tran d3m_v avg v(xdut.xopen.d3m) from=180u to=200u
meas tran d3r_v avg v(xdut.xopen.d3r) from=180u to=200u
meas tran ota_v avg v(xdut.ota) from=180u to=200u
meas tran sota_v avg v(xdut.sota) from=180u to=200u
meas tran sink_source_v avg v(xdut.xopen.xloop.ssm) from=180u to=200u
meas tran probe_v avg v(probe) from=180u to=200u
meas tran vdd_v avg v(vdd) from=180u to=200u
meas tran load_drain_v avg v(xloadn.drain) from=180u to=200u
meas tran probel_v avg v(probel) from=180u to=200u

* Derive the figures
let offset_mv = abs(outp_v - outn_v) * 1e3
let drift_mv = abs((outp_v - outn_v) - (outp_early - outn_early)) * 1e3
let d3_diff_mv = (d3m_v - d3r_v) * 1e3
let sink_ua = sink_source_v / (probe_v / 100e-6) * 1e6
let out_cm_v = (outp_v + outn_v) / 2
let load_ua = load_drain_v / (probel_v / 100e-6) * 1e6
let ota_rail_flag = 0
if ota_v < 0.1 or ota_v > vdd_v - 0.1 or sota_v < 0.1 or sota_v > vdd_v - 0.1
  let ota_rail_flag = 1
end
echo "d3_diff_mv = $&d3_diff_mv"
echo "sink_ua = $&sink_ua"
echo "ota_v = $&ota_v"
echo "sota_v = $&sota_v"
echo "ota_rail_flag = $&ota_rail_flag"
echo "out_cm_v = $&out_cm_v"
echo "load_ua = $&load_ua"
echo "drift_mv = $&drift_mv"

* Print the offset only when the output has settled
* A difference that moves by more than 0.05 mV between the last two 20 us windows gives no figure,
* so the row fails rather than judging a transient.
if drift_mv > 0.05
  echo "offset: error, outp - outn has not settled"
else
  echo "offset_mv = $&offset_mv"
end
.endc
.end
