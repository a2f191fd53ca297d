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
   ss_hot_bcs. In the patched copies this gave 55.52 dBOhm at ss_hot_bcs and 4.321 GHz at ss_hot, and
   with a 4.55 nH spiral 55.29 dBOhm over 20 mismatch samples at ss_hot_bcs, 57.10 dBOhm over those
   at ff_hot_1v08 and 4.042 GHz over those at ss_hot, with the step at 7.93 % at ff_cold.

Resizing the followers to 20 um at 0.13 um, which the plan names for the drawn channel, freed
0.21 GHz at ss_hot in the same copies but raised the peaking at ff_cold from 1.73 dB to 1.95 dB,
and was not needed.

## Fix

Attempt 3 is built. The bias reference is XRB (rppd, 0.36 kOhm at tt) in series with XRH (rhigh,
1.08 kOhm at tt), drawn side by side in the core, and the bleeds are 206.3 um and 79.4 um. The stage
current at tt is unchanged, and it rises with temperature, to about 30 mA at ff_hot against 22.5 mA
before. Stage 1's spiral was derived again by `make inductors`.
