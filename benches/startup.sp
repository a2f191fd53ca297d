* seitia bias and servo start-up
.include ../circuits/seitia.sp
.include load.sp

* Ramp the supply from 0 V
Vdd vdd 0 PWL(0 0 10u {vdd})

* Place two front ends
* Both see the same ramp. The second is kicked after the ramp, so its bias runs whatever the
* start-up branch does, and its current is the one that the first must reach by itself.
Iph_ramp 0 inp_ramp 0
Cpd_ramp inp_ramp 0 150f
Xramp inp_ramp outp_ramp outn_ramp vdd 0 seitia
Xload_rp outp_ramp vdd 0 seitia_next_stage
Xload_rn outn_ramp vdd 0 seitia_next_stage
Iph_kick 0 inp_kick 0
Cpd_kick inp_kick 0 150f
Xkick inp_kick outp_kick outn_kick vdd 0 seitia
Xload_kp outp_kick vdd 0 seitia_next_stage
Xload_kn outn_kick vdd 0 seitia_next_stage

* Kick the second copy
* A 1 mA pulse out of the bias's source gates (vpg) after the ramp forces it into conduction. It
* is large enough to override the bias OTA and any miswired start-up device. The source is open
* outside the pulse, so it leaves no load on the gates.
Ikick xkick.vpg 0 PULSE(0 1m 15u 100n 100n 1u 1)

* Mirror each vbn
* The bias current is the drain current of a copy of the vbn diode with its drain at vdd.
XMramp dramp xramp.xopen.vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vramp vdd dramp 0
XMkick dkick xkick.xopen.vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vkick vdd dkick 0

.control
set num_threads=1
save v(vdd) v(xramp.xopen.vbn) v(xkick.xopen.vbn) i(vramp) i(vkick)
save v(xramp.xopen.d1m) v(xramp.xopen.d1r) v(xramp.xopen.d2m) v(xramp.xopen.d2r) v(xramp.xopen.vref)
save v(xramp.vb1) v(xramp.vb2)

* Start from all nodes at 0 V
* uic skips the operating point, which could otherwise hand Xramp a conducting state. The run
* lasts 100 us because the stage 2 servo at tt, whose bleed barely conducts, takes about 80 us to
* bring its gate down from vdd.
echo "startup: transient from 0 V, 10 us supply ramp, kick at 15 us"
tran 10n 100u 0 20n uic

* Show the zero start
let start_ua = abs(i(vramp)[0]) * 1e6
let start_vbn = abs(v(xramp.xopen.vbn)[0])
echo "iref_ramp_start_ua = $&start_ua"
echo "vbn_ramp_start_v = $&start_vbn"

* Take the settled currents
meas tran ramp_late avg i(vramp) from=95u to=100u
meas tran ramp_early avg i(vramp) from=85u to=90u
meas tran kick_late avg i(vkick) from=95u to=100u
meas tran kick_early avg i(vkick) from=85u to=90u
meas tran vbn_late avg v(xramp.xopen.vbn) from=95u to=100u
let iref_ramp = abs(ramp_late) * 1e6
let iref_kick = abs(kick_late) * 1e6
let drift_ramp = abs(ramp_late - ramp_early) / max(abs(ramp_late), 1e-9) * 100
let drift_kick = abs(kick_late - kick_early) / max(abs(kick_late), 1e-9) * 100
echo "iref_ramp_ua = $&iref_ramp"
echo "iref_kick_ua = $&iref_kick"
echo "vbn_ramp_v = $&vbn_late"
echo "drift_ramp_pct = $&drift_ramp"
echo "drift_kick_pct = $&drift_kick"

* Check the servos after the ramp
* Each servo holds the mean of its two drains at vref, or leaves its bleed off where the load
* alone carries the stage's current. Either way the drains must have stopped moving.
meas tran d1_late avg v(xramp.xopen.d1m) from=95u to=100u
meas tran d1r_late avg v(xramp.xopen.d1r) from=95u to=100u
meas tran d2_late avg v(xramp.xopen.d2m) from=95u to=100u
meas tran d2r_late avg v(xramp.xopen.d2r) from=95u to=100u
meas tran d1_early avg v(xramp.xopen.d1m) from=85u to=90u
meas tran d2_early avg v(xramp.xopen.d2m) from=85u to=90u
meas tran vref_late avg v(xramp.xopen.vref) from=95u to=100u
meas tran vb1_late avg v(xramp.vb1) from=95u to=100u
meas tran vb2_late avg v(xramp.vb2) from=95u to=100u
let servo1_error_mv = ((d1_late + d1r_late) / 2 - vref_late) * 1e3
let servo2_error_mv = ((d2_late + d2r_late) / 2 - vref_late) * 1e3
let servo_drift_mv = max(abs(d1_late - d1_early), abs(d2_late - d2_early)) * 1e3
echo "servo1_error_mv = $&servo1_error_mv"
echo "servo2_error_mv = $&servo2_error_mv"
echo "servo_drift_mv = $&servo_drift_mv"
echo "vb1_v = $&vb1_late"
echo "vb2_v = $&vb2_late"

* Print the ratio only when both copies have settled
* A copy still moving over the last 10 us, or a kicked copy that holds no current, gives no
* ratio, so the row fails rather than judging a transient.
if drift_ramp > 1 or drift_kick > 1 or iref_kick < 1 or servo_drift_mv > 1
  echo "startup: error, a copy or its servos have not settled, or the kicked copy is off"
else
  let start_ratio = iref_ramp / iref_kick
  echo "start_ratio = $&start_ratio"
end
.endc
.end
