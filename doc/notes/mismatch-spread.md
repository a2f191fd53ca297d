# Mismatch spread of the gain

## What failed

Over 20 fixed-seed mismatch samples at each corner on commit 50ebefe (`signoff sim
signoff/seitia.toml ac --samples 20`, core extracted), 9 samples missed 4 GHz at ss_hot (3.58 to
4.32 GHz), 9 missed 55 dBOhm at ff_hot_1v08 (54.16 to 56.16 dBOhm, sigma 0.61 dB) and 2 missed it
at ss_cold_bcs. The stage 2 bleed's gate vb2 spanned 0.43 to 0.98 V over the same samples.

## Cause

The mismatch was switched on in one group of devices at a time (`make mismatch-split`, the ac
testbench at ff_hot_1v08 over the same 20 samples on the schematic). On the circuits of commit
50ebefe the transimpedance sigma was:

| Mismatch in | Transimpedance sigma (dB) | vb2 sigma (V) |
|---|---|---|
| every device | 0.707 | 0.131 |
| the bias block alone | 0.685 | 0.115 |
| the bias copy XM1 and XM2 alone | 0.699 | |
| the bias OTA, mirror, resistor and output | 0.033, 0.054, 0.036, 0.001 | |
| the chain's devices, main and replica | 0.042, 0.059 | |
| the chain's resistors, the bleeds | 0.105, 0.038 | |
| the stage servos, the offset loop, the buffer | 0.102, 0.020, 0.005 | |

The spread comes from the beta-multiplier's copy of the stage device, not from the chain. Every
stage servo holds its drains, which are the next stage's gates, at vref, and vref is the gate of
XM1. The constant-gm loop sets XM1's overdrive from its threshold difference with XM2, so a
threshold error of XM1 reaches the stages' overdrive about 2.3 times over (with square-law devices,
1 + 1/(1 - 1/N) for a density ratio of N squared, and N = 4). All three stages then move together,
and so does every bleed. The first guess, that the main chain's offset from its replica stays in
the servos' bias, accounts for 0.10 dB at most.

## Cure

XM1 and XM2 were made four times wider (XM1 20 um at the stage density, XM2 80 um at a quarter of
its current), which halves their threshold sigma. XRB keeps vref where it was. The wider XM3 put a
slower pole on vpg, and with the 20 um cap the bias loop kept only about 33 degrees at ff_cold, so
XCc went to 40 um square. The least margin over every loop in `signoff run signoff/seitia.toml` on
commit 0701d66 is 58.95 degrees. The core grew to 299.8 um by 73.5 um and the power at tt by 0.3 mW.

`make mismatch-split` on commit 3d68323 (doc/mismatch-split.md, same circuits as 0701d66) gives a
transimpedance sigma of 0.449 dB, of which 0.383 dB is still the bias copy, and 0.037 V on vb2.
With the core extracted, `signoff run signoff/seitia.toml` on commit 0701d66 gave 54.67 to
55.90 dBOhm (sigma 0.30 dB) at ff_hot_1v08, and 4.01 GHz as the least bandwidth over all 140
samples (ss_hot).

## What is left

Two samples of 140 stay below 55 dBOhm, both at ff_hot_1v08, where the nominal device has only
0.29 dB of margin. An eight-times copy (XM1 40 um) brought the schematic sigma at ff_hot_1v08 only
to 0.39 dB, and its 0.94 mA took the power at tt to 20.21 mW on the schematic, over the 20 mW limit.
The attempts are recorded in chain-gain-bandwidth.md. The row is met since the bias reference became
half rhigh and stage 2's load and feedback rose (transimpedance-fast-passives-hot.md): the nominal
transimpedance at ff_hot_1v08 is 57.39 dBOhm, against 55.29 dBOhm on commit 0701d66, and the least
of 160 samples is 55.31 dBOhm at ss_cold_bcs (`signoff run signoff/seitia.toml` on commit 36033f3).
