* seitia loop phase margins
.include ../circuits/seitia.sp
.include load.sp

* Set the photocurrents
* The ceiling is 20 uA of ambient light plus four sigma of the chain offset referred to inp, rounded
* up (sigma 18.8 uA over the 20 samples of the offset testbench at tt).
.param ambient = 20u
.param ceiling = 100u

Vdd vdd 0 {vdd}

* Break each loop at its OTA output
* The inductor closes the loop at DC, so each copy sits at its own operating point. At 1e12 H it
* is open from 1 Hz up even beside the OTA outputs, whose own impedance reaches gigaohms; at 1e9 H
* the break closed again below a few hundred hertz and the unwrapped phase slipped by turns. The
* test source drives the gate through the large capacitor. The gate
* draws no current, so the OTA output keeps its own load.

* Open the offset loop in the dark
Iph1 0 inp1 0
Cpd1 inp1 0 150f
X1 inp1 outp1 outn1 ota1 sgate1 sota1 sota1 b11 b21 b11 b21 p1 p1 vdd 0 seitia_open
Xload1p outp1 vdd 0 seitia_next_stage
Xload1n outn1 vdd 0 seitia_next_stage
Lbreak1 ota1 sgate1 1e12
Cbreak1 sgate1 drive1 1
Vtest1 drive1 0 0 ac 1

* Open the offset loop with ambient light
Iph2 0 inp2 {ambient}
Cpd2 inp2 0 150f
X2 inp2 outp2 outn2 ota2 sgate2 sota2 sota2 b12 b22 b12 b22 p2 p2 vdd 0 seitia_open
Xload2p outp2 vdd 0 seitia_next_stage
Xload2n outn2 vdd 0 seitia_next_stage
Lbreak2 ota2 sgate2 1e12
Cbreak2 sgate2 drive2 1
Vtest2 drive2 0 0 ac 1

* Open the offset loop with the main sink at its ceiling
Iph3 0 inp3 {ceiling}
Cpd3 inp3 0 150f
X3 inp3 outp3 outn3 ota3 sgate3 sota3 sota3 b13 b23 b13 b23 p3 p3 vdd 0 seitia_open
Xload3p outp3 vdd 0 seitia_next_stage
Xload3n outn3 vdd 0 seitia_next_stage
Lbreak3 ota3 sgate3 1e12
Cbreak3 sgate3 drive3 1
Vtest3 drive3 0 0 ac 1

* Open the output servo in the dark
Iph4 0 inp4 0
Cpd4 inp4 0 150f
X4 inp4 outp4 outn4 ota4 ota4 sota4 sgate4 b14 b24 b14 b24 p4 p4 vdd 0 seitia_open
Xload4p outp4 vdd 0 seitia_next_stage
Xload4n outn4 vdd 0 seitia_next_stage
Lbreak4 sota4 sgate4 1e12
Cbreak4 sgate4 drive4 1
Vtest4 drive4 0 0 ac 1

* Open the stage 1 servo in the dark
Iph5 0 inp5 0
Cpd5 inp5 0 150f
X5 inp5 outp5 outn5 ota5 ota5 sota5 sota5 bo15 b25 b15 b25 p5 p5 vdd 0 seitia_open
Xload5p outp5 vdd 0 seitia_next_stage
Xload5n outn5 vdd 0 seitia_next_stage
Lbreak5 bo15 b15 1e12
Cbreak5 b15 drive5 1
Vtest5 drive5 0 0 ac 1

* Open the stage 2 servo in the dark
Iph6 0 inp6 0
Cpd6 inp6 0 150f
X6 inp6 outp6 outn6 ota6 ota6 sota6 sota6 b16 bo26 b16 b26 p6 p6 vdd 0 seitia_open
Xload6p outp6 vdd 0 seitia_next_stage
Xload6n outn6 vdd 0 seitia_next_stage
Lbreak6 bo26 b26 1e12
Cbreak6 b26 drive6 1
Vtest6 drive6 0 0 ac 1

* Open the bias loop in the dark
Iph7 0 inp7 0
Cpd7 inp7 0 150f
X7 inp7 outp7 outn7 ota7 ota7 sota7 sota7 b17 b27 b17 b27 po7 p7 vdd 0 seitia_open
Xload7p outp7 vdd 0 seitia_next_stage
Xload7n outn7 vdd 0 seitia_next_stage
Lbreak7 po7 p7 1e12
Cbreak7 p7 drive7 1
Vtest7 drive7 0 0 ac 1

.control
set num_threads=1
save v(ota1) v(sgate1) v(ota2) v(sgate2) v(ota3) v(sgate3) v(sota4) v(sgate4)
save v(x1.d3m) v(x1.d3r) v(x2.d3m) v(x2.d3r) v(x3.d3m) v(x3.d3r) v(outp4) v(outn4)
save v(x3.xloop.fm) v(x4.xloop.sp) v(x4.gbp) v(x4.xbuffer.gp)
save v(bo15) v(b15) v(bo26) v(b26) v(po7) v(p7) v(vdd)

* Check the operating points
* Each loop must have settled at DC before its AC sweep means anything. A copy whose chain
* outputs differ by more than 30 mV, or whose outputs differ by more than 3 mV, gives no margin.
echo "loop: operating point of the seven copies"
op
let ota_dark_v = v(ota1)
let ota_ambient_v = v(ota2)
let ota_ceiling_v = v(ota3)
let sota_v = v(sota4)
let d3_diff_dark_mv = (v(x1.d3m) - v(x1.d3r)) * 1e3
let d3_diff_ceiling_mv = (v(x3.d3m) - v(x3.d3r)) * 1e3
let out_diff_mv = (v(outp4) - v(outn4)) * 1e3
echo "ota_dark_v = $&ota_dark_v"
echo "ota_ambient_v = $&ota_ambient_v"
echo "ota_ceiling_v = $&ota_ceiling_v"
echo "sota_v = $&sota_v"
echo "d3_diff_dark_mv = $&d3_diff_dark_mv"
echo "d3_diff_ceiling_mv = $&d3_diff_ceiling_mv"
echo "out_diff_mv = $&out_diff_mv"
set settled = 1
if abs(v(x1.d3m) - v(x1.d3r)) > 0.03 or abs(v(x2.d3m) - v(x2.d3r)) > 0.03
  set settled = 0
end
if abs(v(x3.d3m) - v(x3.d3r)) > 0.03 or abs(v(outp4) - v(outn4)) > 0.003
  set settled = 0
end

* Check that each stage servo regulates
* A servo whose bleed is off at this corner, with its OTA output within 0.1 V of vdd, has no loop
* to judge. It is reported as idle and left out of the least margin.
set servo1_active = 1
set servo2_active = 1
if v(bo15) > v(vdd) - 0.1
  set servo1_active = 0
end
if v(bo26) > v(vdd) - 0.1
  set servo2_active = 0
end
echo "servo1_active = $servo1_active"
echo "servo2_active = $servo2_active"
let bias_vpg_v = v(p7)
echo "bias_vpg_v = $&bias_vpg_v"


* Sweep the loop gains
* Each loop gain is T = -v(OTA output) / v(gate). A stable negative-feedback loop starts near
* 0 degrees, the phase is unwrapped (cph), and the margin is 180 degrees plus the phase of T
* where |T| first falls through 1.
echo "loop: AC sweep, 1 Hz to 100 MHz"
ac dec 40 1 100Meg
let t1 = -v(ota1) / v(sgate1)
let t2 = -v(ota2) / v(sgate2)
let t3 = -v(ota3) / v(sgate3)
let t4 = -v(sota4) / v(sgate4)
let t5 = -v(bo15) / v(b15)
let t6 = -v(bo26) / v(b26)
let t7 = -v(po7) / v(p7)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t4db = db(t4)
let t5db = db(t5)
let t6db = db(t6)
let t7db = db(t7)
let t1ph = cph(t1) * 180 / pi
let t2ph = cph(t2) * 180 / pi
let t3ph = cph(t3) * 180 / pi
let t4ph = cph(t4) * 180 / pi
let t5ph = cph(t5) * 180 / pi
let t6ph = cph(t6) * 180 / pi
let t7ph = cph(t7) * 180 / pi

* Read each crossing
meas ac dc_gain_dark_db find t1db at=1
meas ac dc_gain_servo_db find t4db at=1
meas ac dc_gain_stage1_db find t5db at=1
meas ac dc_gain_stage2_db find t6db at=1
meas ac dc_gain_bias_db find t7db at=1
meas ac ugf_dark_hz when t1db=0 fall=1
meas ac ugf_ambient_hz when t2db=0 fall=1
meas ac ugf_ceiling_hz when t3db=0 fall=1
meas ac ugf_servo_hz when t4db=0 fall=1
meas ac ugf_stage1_hz when t5db=0 fall=1
meas ac ugf_stage2_hz when t6db=0 fall=1
meas ac ugf_bias_hz when t7db=0 fall=1
meas ac phase_dark find t1ph at=ugf_dark_hz
meas ac phase_ambient find t2ph at=ugf_ambient_hz
meas ac phase_ceiling find t3ph at=ugf_ceiling_hz
meas ac phase_servo find t4ph at=ugf_servo_hz
meas ac phase_stage1 find t5ph at=ugf_stage1_hz
meas ac phase_stage2 find t6ph at=ugf_stage2_hz
meas ac phase_bias find t7ph at=ugf_bias_hz

* Read the poles beside each crossing
* The offset loop's low-pass is read from d3m to the OTA input with the sink at its ceiling,
* where the crossing is highest. The servo's sense and gate poles are read in its own copy.
let lowpass = db(v(x3.xloop.fm) / v(x3.d3m))
let sense = db(v(x4.xloop.sp) / v(outp4))
let gate = db(v(x4.xbuffer.gp) / v(x4.gbp))
meas ac lowpass_hz when lowpass=-3 fall=1
meas ac sense_hz when sense=-3 fall=1
meas ac gate_hz when gate=-3 fall=1

* Print each margin and crossing
let pm_dark_deg = 180 + phase_dark
let pm_ambient_deg = 180 + phase_ambient
let pm_ceiling_deg = 180 + phase_ceiling
let pm_servo_deg = 180 + phase_servo
let pm_bias_deg = 180 + phase_bias
let ugf_bias_khz = ugf_bias_hz / 1e3
if $servo1_active = 1
  if dc_gain_stage1_db > 0
    let pm_stage1_deg = 180 + phase_stage1
    let ugf_stage1_khz = ugf_stage1_hz / 1e3
  end
end
if $servo2_active = 1
  if dc_gain_stage2_db > 0
    let pm_stage2_deg = 180 + phase_stage2
    let ugf_stage2_khz = ugf_stage2_hz / 1e3
  end
end
let ugf_dark_khz = ugf_dark_hz / 1e3
let ugf_ambient_khz = ugf_ambient_hz / 1e3
let ugf_ceiling_khz = ugf_ceiling_hz / 1e3
let ugf_servo_khz = ugf_servo_hz / 1e3
let lowpass_khz = lowpass_hz / 1e3
let lowpass_ratio = lowpass_hz / ugf_ceiling_hz
let servo_sense_khz = sense_hz / 1e3
let servo_gate_khz = gate_hz / 1e3
let servo_pole_ratio = sense_hz / ugf_servo_hz
if gate_hz < sense_hz
  let servo_pole_ratio = gate_hz / ugf_servo_hz
end
echo "pm_dark_deg = $&pm_dark_deg"
echo "ugf_dark_khz = $&ugf_dark_khz"
echo "pm_ambient_deg = $&pm_ambient_deg"
echo "ugf_ambient_khz = $&ugf_ambient_khz"
echo "pm_ceiling_deg = $&pm_ceiling_deg"
echo "ugf_ceiling_khz = $&ugf_ceiling_khz"
echo "pm_servo_deg = $&pm_servo_deg"
echo "dc_gain_bias_db = $&dc_gain_bias_db"
echo "pm_bias_deg = $&pm_bias_deg"
echo "ugf_bias_khz = $&ugf_bias_khz"
echo "dc_gain_stage1_db = $&dc_gain_stage1_db"
echo "dc_gain_stage2_db = $&dc_gain_stage2_db"
if $servo1_active = 1
  if dc_gain_stage1_db > 0
    echo "pm_stage1_deg = $&pm_stage1_deg"
    echo "ugf_stage1_khz = $&ugf_stage1_khz"
  end
end
if $servo2_active = 1
  if dc_gain_stage2_db > 0
    echo "pm_stage2_deg = $&pm_stage2_deg"
    echo "ugf_stage2_khz = $&ugf_stage2_khz"
  end
end
echo "ugf_servo_khz = $&ugf_servo_khz"
echo "lowpass_khz = $&lowpass_khz"
echo "lowpass_ratio = $&lowpass_ratio"
echo "servo_sense_khz = $&servo_sense_khz"
echo "servo_gate_khz = $&servo_gate_khz"
echo "servo_pole_ratio = $&servo_pole_ratio"

* Take the least margin
let phase_margin_deg = pm_dark_deg
if pm_ambient_deg < phase_margin_deg
  let phase_margin_deg = pm_ambient_deg
end
if pm_ceiling_deg < phase_margin_deg
  let phase_margin_deg = pm_ceiling_deg
end
if pm_servo_deg < phase_margin_deg
  let phase_margin_deg = pm_servo_deg
end
if pm_bias_deg < phase_margin_deg
  let phase_margin_deg = pm_bias_deg
end
if $servo1_active = 1
  if dc_gain_stage1_db > 0
    if pm_stage1_deg < phase_margin_deg
      let phase_margin_deg = pm_stage1_deg
    end
  end
end
if $servo2_active = 1
  if dc_gain_stage2_db > 0
    if pm_stage2_deg < phase_margin_deg
      let phase_margin_deg = pm_stage2_deg
    end
  end
end
* An active servo whose loop gain at 1 Hz is below 1 does not regulate and has no crossing, so it
* gives no margin. Its crossing is read only where the gain at 1 Hz is above 1.
if $servo1_active = 1
  if dc_gain_stage1_db <= 0
    set settled = 0
    echo "loop: error, the stage 1 servo is active but its loop gain never reaches 1"
  end
end
if $servo2_active = 1
  if dc_gain_stage2_db <= 0
    set settled = 0
    echo "loop: error, the stage 2 servo is active but its loop gain never reaches 1"
  end
end
if $settled = 0
  echo "loop: error, a loop has not settled at its operating point"
else
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
