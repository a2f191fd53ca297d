# Transimpedance at slow transistors, fast passives and 105 C

## What failed

At slow transistors, 1.08 V and 105 C with fast passives (ss_hot_bcs), the differential
transimpedance was 53.96 dBOhm against the 55 dBOhm row, on the extracted core
(`signoff sim signoff/seitia.toml ac --corner ss_hot_bcs` on the circuits of commit b0a2a42). Its
20 mismatch samples spanned 53.48 to 54.42 dBOhm. Every other row held there, and the input noise
(1.85 uA nominal, 1.88 uA over mismatch) was the highest of every corner. No locked corner or
crossing paired slow transistors with fast passives at 105 C, so no testbench had run it. It is now
a corner of signoff/seitia.toml.

## Cause

The gain of each stage was split out at 100 MHz from the node voltages of the ac testbench at
ss_hot and ss_hot_bcs (same circuits, core extracted). From slow to fast passives the stage 1
transimpedance fell by 1.39 dB with its feedback resistor, and the voltage gains of stages 2 and 3
by 0.50 dB and 0.45 dB. The buffer did not move. Stages 2 and 3 should have held, because the
constant-gm cell sets gm as one over its rppd, like the loads. It fell short: the reference fell by
18 % while the stage 2 device's gm rose by 13 % (21.6 to 24.5 mS, schematic operating point), and
at 1.08 V and 105 C the bleeds carried 2.3 of stage 1's 3.6 mA, so their output resistance and the
short devices' own (gm times ro about 16) loaded every drain. Raising the supply to 1.2 V at the
same corner gave back 1.67 dB, most of it in stages 2 and 3.

## Attempts

The first three were made on copies of the extracted netlists of `signoff sim signoff/seitia.toml
ac --samples 0` (and pulse, for the step overshoot) on commit f3b0db7, with the bias and bleeds
patched in the copies. The copies and their scripts were not kept.

1. The bias reference made partly of rhigh, whose -2300 ppm/K and 25 % process spread lower it at
   105 C with fast passives, with its value at tt held at 1.44 kOhm. With a quarter, half and all
   but a twentieth of it in rhigh (0.35, 0.6, 0.8 and 0.95), ss_hot_bcs reached 54.48, 54.74, 54.86
   and 54.92 dBOhm. The bandwidth at ss_hot rose from 4.311 GHz to 4.348 to 4.399 GHz and the step
   overshoot stayed within the damping rule's 8 %, while ss_cold fell to 56.6 to 56.9 dBOhm and 4.47
   to 4.56 GHz. The gain stopped rising because both stage servos reached the floor of their range
   (vb1 0.369 V and vb2 0.367 V at 0.8), where d1 sat 33 mV below vref.
2. With 0.6 in rhigh, bleeds of 0.2 um length and 1.6 times the width, for more output resistance.
   Both bleeds gave 55.33 dBOhm at ss_hot_bcs but 4.285 GHz at ss_hot. The stage 1 bleed alone
   raised the step overshoot at ff_cold to 8.77 %, and the stage 2 bleed alone gave 55.11 dBOhm with
   4.222 GHz at ss_hot. A stage 2 bleed of 0.2 um at its old width gave 54.45 dBOhm, so the gain came
   from the bleeds' strength, which the servos had run out of, and not from their output resistance.
3. With 0.75 in rhigh, both bleeds 1.5 times wider at 0.13 um, so that each servo keeps its range at
   ss_hot_bcs, built on commit c6cbb21 with stage 1's spiral derived again (4.53 nH). `signoff run
   signoff/seitia.toml` on commit 4a6bb43 passed every row at the eight corners, with 55.53 dBOhm at
   ss_hot_bcs and 4.043 GHz at worst over the samples at ss_hot. `make crossings` then found the
   crossing ff_cold_wcs (fast, 1.32 V, -40 C, slow passives) broken. There the reference was 1.24
   times the all-rppd value, the stages ran below the density that their loads feed at 1.32 V, the
   stage 2 servo rested at vdd and d2 rose to 0.74 V, so stage 3 sat in triode with its drain at
   0.19 V. The transimpedance was 54.89 dBOhm, and the stage 1 servo, its bleed almost off, had
   -1.3 dB of loop gain, so the loop testbench printed no margin.
4. With half of the reference in rhigh, tried on copies of the extracted netlists that `signoff sim`
   made for attempt 3, with the reference edited, ff_cold_wcs came back to 58.1 dBOhm with stage 3's drain at 0.24 V and a stage 1 servo gain of 17.4 dB, and
   ss_hot_bcs held 55.23 dBOhm. Built and run over 20 samples at ss_hot, the bandwidth fell to
   3.996 GHz on sample 14.

Three changes then gave the bandwidth and the margin back, each tried first on the same copies.

- Stage 3's rsil, 103 um of 2 um width, put its body capacitance (about 27 fF in the kit's model) on
  d3 through only 0.36 kOhm. At 1 um width and half the length it raised the bandwidth at ss_hot
  from 4.31 GHz to 4.54 GHz, and the peaking at ff_cold from 1.71 dB to 2.01 dB, which a smaller
  stage 1 spiral takes back.
- Stage 2's load a tenth higher (262 ohm) and its feedback a fifth higher (992 ohm), with its bleed
  resized by the search's own rule (87.2 um), raised ss_hot_bcs by 0.6 dB and ss_cold_bcs by
  0.6 dB. The higher load also feeds less current at 1.32 V, so at ff_cold_wcs d2 stays lower and
  stage 3's drain rose from 0.24 V to 0.33 V (61.1 dBOhm). It lowered the peaking at ff_cold to
  1.48 dB at the same spiral.
- The servo inputs divided by 0.7 instead of 0.8 let the servos reach lower bleed gates and raised
  ss_hot_bcs by 0.21 dB, but built together with the two changes above they widened the spread over
  mismatch (sigma 0.28 dB against 0.20 dB at ss_hot_bcs, 0.52 dB against 0.48 dB at ss_cold_bcs),
  and the least sample was lower at every corner tried. The dividers stay at 0.8.

Resizing the followers to 20 um at 0.13 um, which the plan names for the drawn channel, freed
0.21 GHz at ss_hot in the same copies but raised the peaking at ff_cold from 1.73 dB to 1.95 dB and
moves the output common mode, and was not needed.

## Fix

The bias reference is XRB (rppd, 0.72 kOhm at tt) in series with XRH (rhigh, 0.72 kOhm at tt), drawn
side by side in the core. The bleeds are 206.3 um and 87.2 um, stage 2's load and feedback are
262 ohm and 992 ohm, and stage 3's rsil is 1 um wide. `make inductors` derives stage 1's spiral
again, 4.44 nH (0.83 of an exact 5.35 nH, on the circuits of commit 56dda76), with the step at
7.88 % at worst (ss_cold_bcs).

`signoff run signoff/seitia.toml` on commit 36033f3 (`make signoff`) meets every row at the eight
corners: 55.83 dBOhm at ss_hot_bcs (55.38 dBOhm least over its 20 samples), 55.31 dBOhm least over
all 160 samples (ss_cold_bcs, sample 6), 4.42 GHz at ss_hot (4.09 GHz least over its samples),
1.73 dB of peaking (1.88 dB over the samples, both at ss_cold_bcs), 1.79 uA of input noise at
ss_hot_bcs (1.83 uA over its samples) and 19.58 mW at tt.

## Cost

The supply current follows the bias reference: 25.86 mA at ff_hot and 23.92 mA at ff_hot_1v08
against 16.31 mA at tt (same run), so the power at ff_hot_1v08 is 25.83 mW (`make crossings` on
commit e52f860), where the specification sets the power at tt alone. At ff_cold_wcs the stage 2
bleed is off and stage 3's drain rests at 0.33 V. The 100 uA pulse there is 1.57 dB from linear
(same run), against 0.68 dB on the circuits of fc307ef, a row that the specification also sets at tt
alone. In a copy of that run's linearity deck with the chain nodes written out (run by hand, not
kept), the return takes d3m
from 0.33 V to 0.21 V while d2m rises to 0.73 V, so stage 3 leaves saturation.
