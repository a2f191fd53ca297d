# Pulse train on the behavioural model

The fitted behavioural model of the front end (seitia_model, compiled with OpenVAF) is driven at each corner with one record of 2000 returns, which is too long for the transistors. Each return is a photocurrent trapezoid with 100 ps edges and 1 ns from mid-rise to mid-fall. Amplitudes are drawn uniformly from 5 to 100 uA and spacings, start to start, uniformly from 5 to 200 ns. A return that lands on the tail of the one before is measured like any other. The whole train is one PWL current into inp, and the supply is the corner's dc vdd.

The midband transimpedance is the model's own |outp - outn| at 100 MHz, from an AC run in the same deck. The peak of every return is taken on outp - outn between its start and 3 ns later, above the output at its start. The peak error is 20 log10 of the peak over transimpedance times amplitude, so a peak below the midband gain is negative. The peak time is found as in the pulse testbench, as the centre of the span within 5 % of the peak height, or on a sharp peak from a parabola through the largest point and its neighbours. The delay runs from the input's centre, midway between mid-rise and mid-fall, to that peak time.

The transient runs at reltol 1e-6 with steps bounded at 1 ns, and every input corner is a breakpoint. Truncation-error control therefore sets the step on each return, and the timing resolution is the largest step between the simulated points from which a peak time is interpolated, listed per corner below. On a single pole, the interpolated times agree with the pole's exact response within 0.2 ps (tests/test_records.py).

A return is listed as a miss when its peak error exceeds 1 dB, and a corner when its delay spread (latest minus earliest) exceeds 50 ps, the limits of the pulse rows pulse_amplitude and pulse_timing in signoff/seitia.limits.toml.

## Run

This page and its figure come from `python3 -m seitia.records pulse-train --runs build/signoff/seitia.sim.model/spec/model --out-md doc/pulse-train.md --out-png doc/plots/pulse_train.png --label 'model fitted by signoff sim model on 5c7ce41 (clean)'` (model fitted by signoff sim model on 5c7ce41 (clean)). The train is drawn by numpy's default_rng with seed 7321, so every corner sees the same returns. You can find every return's figures in build/records/CORNER/pulse-train/returns.csv, beside the deck and its log.

![Peak error and delay of every return at every corner](plots/pulse_train.png)

## Misses

Every return at every corner lies within 1 dB, and every corner's delay spread is within 50 ps.

## tt

The corner is tt, 1.2 V, 27 C, and its model is read from build/signoff/seitia.sim.model/spec/model/tt.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 57.77 dBOhm (773.7 Ohm) | |
| Mean peak error | -0.001 dB | |
| Lowest peak error | -0.001 dB | return 3 (44.8 uA, 20.3 ns after the one before) |
| Highest peak error | +0.000 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Largest peak error magnitude | 0.001 dB | return 3 (44.8 uA, 20.3 ns after the one before) |
| Median delay | 170.38 ps | |
| Earliest peak | 170.36 ps | return 1135 (92.1 uA, 198.8 ns after the one before) |
| Latest peak | 170.53 ps | return 1234 (5.3 uA, 196.2 ns after the one before) |
| Delay spread | 0.164 ps | |
| Timing resolution (largest step at a peak time) | 6.79 ps | |
| Simulated points | 1327827 | |
| ngspice wall time | 38.2 s | |

## ss_cold

The corner is ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 57.84 dBOhm (779.6 Ohm) | |
| Mean peak error | +0.004 dB | |
| Lowest peak error | +0.004 dB | return 3 (44.8 uA, 20.3 ns after the one before) |
| Highest peak error | +0.004 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Largest peak error magnitude | 0.004 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Median delay | 177.54 ps | |
| Earliest peak | 177.53 ps | return 1109 (63.5 uA, 188.1 ns after the one before) |
| Latest peak | 177.66 ps | return 917 (5.7 uA, 188.5 ns after the one before) |
| Delay spread | 0.132 ps | |
| Timing resolution (largest step at a peak time) | 6.21 ps | |
| Simulated points | 1322270 | |
| ngspice wall time | 37.8 s | |

## ss_hot

The corner is ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_hot.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 56.31 dBOhm (653.9 Ohm) | |
| Mean peak error | +0.002 dB | |
| Lowest peak error | +0.002 dB | return 1 (88.0 uA, the first) |
| Highest peak error | +0.003 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Largest peak error magnitude | 0.003 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Median delay | 179.79 ps | |
| Earliest peak | 179.77 ps | return 612 (99.8 uA, 132.0 ns after the one before) |
| Latest peak | 179.93 ps | return 34 (5.0 uA, 49.8 ns after the one before) |
| Delay spread | 0.162 ps | |
| Timing resolution (largest step at a peak time) | 8.41 ps | |
| Simulated points | 1251648 | |
| ngspice wall time | 34.3 s | |

## ff_cold

The corner is ff, 1.32 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_cold.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 60.07 dBOhm (1008.2 Ohm) | |
| Mean peak error | +0.442 dB | |
| Lowest peak error | +0.441 dB | return 1350 (8.2 uA, 79.8 ns after the one before) |
| Highest peak error | +0.443 dB | return 780 (5.1 uA, 45.4 ns after the one before) |
| Largest peak error magnitude | 0.443 dB | return 780 (5.1 uA, 45.4 ns after the one before) |
| Median delay | -330.23 ps | |
| Earliest peak | -330.25 ps | return 1699 (29.7 uA, 34.7 ns after the one before) |
| Latest peak | -330.18 ps | return 1641 (6.4 uA, 129.9 ns after the one before) |
| Delay spread | 0.070 ps | |
| Timing resolution (largest step at a peak time) | 4.32 ps | |
| Simulated points | 1435662 | |
| ngspice wall time | 43.4 s | |

## ff_hot

The corner is ff, 1.32 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 57.88 dBOhm (783.0 Ohm) | |
| Mean peak error | +0.276 dB | |
| Lowest peak error | +0.274 dB | return 551 (8.0 uA, 101.6 ns after the one before) |
| Highest peak error | +0.278 dB | return 767 (5.2 uA, 168.7 ns after the one before) |
| Largest peak error magnitude | 0.278 dB | return 767 (5.2 uA, 168.7 ns after the one before) |
| Median delay | -323.20 ps | |
| Earliest peak | -323.22 ps | return 483 (71.5 uA, 116.4 ns after the one before) |
| Latest peak | -323.11 ps | return 1641 (6.4 uA, 129.9 ns after the one before) |
| Delay spread | 0.103 ps | |
| Timing resolution (largest step at a peak time) | 4.83 ps | |
| Simulated points | 1327610 | |
| ngspice wall time | 38.2 s | |

## ff_hot_1v08

The corner is ff, 1.08 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot_1v08.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 55.20 dBOhm (575.8 Ohm) | |
| Mean peak error | +0.238 dB | |
| Lowest peak error | +0.236 dB | return 581 (8.0 uA, 19.4 ns after the one before) |
| Highest peak error | +0.240 dB | return 767 (5.2 uA, 168.7 ns after the one before) |
| Largest peak error magnitude | 0.240 dB | return 767 (5.2 uA, 168.7 ns after the one before) |
| Median delay | -319.81 ps | |
| Earliest peak | -319.83 ps | return 819 (98.8 uA, 55.8 ns after the one before) |
| Latest peak | -319.69 ps | return 34 (5.0 uA, 49.8 ns after the one before) |
| Delay spread | 0.138 ps | |
| Timing resolution (largest step at a peak time) | 5.11 ps | |
| Simulated points | 1272028 | |
| ngspice wall time | 34.7 s | |

## ss_cold_bcs

The corner is ss, 1.08 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold_bcs.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 55.98 dBOhm (629.4 Ohm) | |
| Mean peak error | +0.421 dB | |
| Lowest peak error | +0.420 dB | return 867 (8.6 uA, 21.7 ns after the one before) |
| Highest peak error | +0.423 dB | return 767 (5.2 uA, 168.7 ns after the one before) |
| Largest peak error magnitude | 0.423 dB | return 767 (5.2 uA, 168.7 ns after the one before) |
| Median delay | -326.93 ps | |
| Earliest peak | -326.94 ps | return 158 (63.7 uA, 191.0 ns after the one before) |
| Latest peak | -326.84 ps | return 1140 (5.1 uA, 102.0 ns after the one before) |
| Delay spread | 0.100 ps | |
| Timing resolution (largest step at a peak time) | 4.76 ps | |
| Simulated points | 1379148 | |
| ngspice wall time | 39.2 s | |
