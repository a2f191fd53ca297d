* seitia bias start-up
.include ../circuits/seitia_bias.sp

* Ramp the supply from 0 V
Vdd vdd 0 PWL(0 0 10u {vdd})

* Place both copies
Xramp vbn_ramp vdd 0 seitia_bias
Xkick vbn_kick vdd 0 seitia_bias

* Kick the second copy
* A 1 mA pulse into vbn after the ramp forces Xkick into conduction. It is large enough to
* override any pull-down on vbn, a miswired start-up device included. The source is open
* outside the pulse, so it leaves no load on vbn.
Ikick 0 vbn_kick PULSE(0 1m 15u 100n 100n 1u 1)

* Mirror each vbn
* The bias current is the drain current of a copy of XM1 with its drain at vdd.
XMramp dramp vbn_ramp 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vramp vdd dramp 0
XMkick dkick vbn_kick 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vkick vdd dkick 0

.control
set num_threads=1
save v(vdd) v(vbn_ramp) v(vbn_kick) i(vramp) i(vkick)

* Start from all nodes at 0 V
* uic skips the operating point, which could otherwise hand Xramp a conducting state.
echo "startup: transient from 0 V, 10 us supply ramp, kick at 15 us"
tran 10n 60u 0 20n uic

* Show the zero start
let start_ua = abs(i(vramp)[0]) * 1e6
let start_vbn = abs(v(vbn_ramp)[0])
echo "iref_ramp_start_ua = $&start_ua"
echo "vbn_ramp_start_v = $&start_vbn"

* Take the settled currents
meas tran ramp_late avg i(vramp) from=55u to=60u
meas tran ramp_early avg i(vramp) from=45u to=50u
meas tran kick_late avg i(vkick) from=55u to=60u
meas tran kick_early avg i(vkick) from=45u to=50u
meas tran vbn_late avg v(vbn_ramp) from=55u to=60u
let iref_ramp = abs(ramp_late) * 1e6
let iref_kick = abs(kick_late) * 1e6
let drift_ramp = abs(ramp_late - ramp_early) / max(abs(ramp_late), 1e-9) * 100
let drift_kick = abs(kick_late - kick_early) / max(abs(kick_late), 1e-9) * 100
echo "iref_ramp_ua = $&iref_ramp"
echo "iref_kick_ua = $&iref_kick"
echo "vbn_ramp_v = $&vbn_late"
echo "drift_ramp_pct = $&drift_ramp"
echo "drift_kick_pct = $&drift_kick"

* Print the ratio only when both copies have settled
* A copy still moving over the last 10 us, or a kicked copy that holds no current, gives no
* ratio, so the row fails rather than judging a transient.
if drift_ramp > 1 or drift_kick > 1 or iref_kick < 1
  echo "startup: error, a copy has not settled or the kicked copy is off"
else
  let start_ratio = iref_ramp / iref_kick
  echo "start_ratio = $&start_ratio"
end
.endc
.end
