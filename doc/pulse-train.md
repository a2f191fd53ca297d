# Pulse train on the behavioural model

The fitted behavioural model of the front end (seitia_model, compiled with OpenVAF) is driven at each corner with one record of 2000 returns, which is too long for the transistors. Each return is a photocurrent trapezoid with 100 ps edges and 1 ns from mid-rise to mid-fall. Amplitudes are drawn uniformly from 5 to 100 uA and spacings, start to start, uniformly from 5 to 200 ns. A return that lands on the tail of the one before is measured like any other. The whole train is one PWL current into inp, and the supply is the corner's dc vdd.

The midband transimpedance is the model's own |outp - outn| at 100 MHz, from an AC run in the same deck. The peak of every return is taken on outp - outn between its start and 3 ns later, above the output at its start. The peak error is 20 log10 of the peak over transimpedance times amplitude, so a peak below the midband gain is negative. The peak time is found as in the pulse testbench, as the centre of the span within 5 % of the peak height, or on a sharp peak from a parabola through the largest point and its neighbours. The delay runs from the input's centre, midway between mid-rise and mid-fall, to that peak time.

The transient runs at reltol 1e-6 with steps bounded at 1 ns, and every input corner is a breakpoint. Truncation-error control therefore sets the step on each return, and the timing resolution is the largest step between the simulated points from which a peak time is interpolated, listed per corner below. On a single pole, the interpolated times agree with the pole's exact response within 0.2 ps (tests/test_records.py).

A return is listed as a miss when its peak error exceeds 1 dB, and a corner when its delay spread (latest minus earliest) exceeds 50 ps, the limits of the pulse rows pulse_amplitude and pulse_timing in signoff/seitia.limits.toml.

## Run

This page and its figure come from `python3 -m seitia.records pulse-train --runs build/signoff/seitia.sim.model/spec/model --out-md doc/pulse-train.md --out-png doc/plots/pulse_train.png --label 'model fitted by signoff sim model on 49511d8 (clean)'` (model fitted by signoff sim model on 49511d8 (clean)). The train is drawn by numpy's default_rng with seed 7321, so every corner sees the same returns. You can find every return's figures in build/records/CORNER/pulse-train/returns.csv, beside the deck and its log.

![Peak error and delay of every return at every corner](plots/pulse_train.png)

## Misses

Every return at every corner lies within 1 dB, and every corner's delay spread is within 50 ps.

## tt

The corner is tt, 1.2 V, 27 C, and its model is read from build/signoff/seitia.sim.model/spec/model/tt.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 58.30 dBOhm (822.1 Ohm) | |
| Mean peak error | +0.029 dB | |
| Lowest peak error | +0.027 dB | return 1781 (5.1 uA, 128.7 ns after the one before) |
| Highest peak error | +0.030 dB | return 985 (5.1 uA, 142.1 ns after the one before) |
| Largest peak error magnitude | 0.030 dB | return 985 (5.1 uA, 142.1 ns after the one before) |
| Median delay | -305.36 ps | |
| Earliest peak | -305.39 ps | return 345 (36.1 uA, 41.2 ns after the one before) |
| Latest peak | -305.24 ps | return 1781 (5.1 uA, 128.7 ns after the one before) |
| Delay spread | 0.146 ps | |
| Timing resolution (largest step at a peak time) | 4.21 ps | |
| Simulated points | 1363298 | |
| ngspice wall time | 37.2 s | |

## ss_cold

The corner is ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 56.73 dBOhm (686.3 Ohm) | |
| Mean peak error | +0.005 dB | |
| Lowest peak error | +0.005 dB | return 1 (88.0 uA, the first) |
| Highest peak error | +0.006 dB | return 162 (5.8 uA, 43.8 ns after the one before) |
| Largest peak error magnitude | 0.006 dB | return 162 (5.8 uA, 43.8 ns after the one before) |
| Median delay | 188.76 ps | |
| Earliest peak | 188.75 ps | return 618 (99.8 uA, 167.5 ns after the one before) |
| Latest peak | 188.89 ps | return 1781 (5.1 uA, 128.7 ns after the one before) |
| Delay spread | 0.139 ps | |
| Timing resolution (largest step at a peak time) | 6.15 ps | |
| Simulated points | 1305148 | |
| ngspice wall time | 31.9 s | |

## ss_hot

The corner is ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_hot.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 57.52 dBOhm (751.6 Ohm) | |
| Mean peak error | +0.002 dB | |
| Lowest peak error | +0.002 dB | return 1 (88.0 uA, the first) |
| Highest peak error | +0.003 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Largest peak error magnitude | 0.003 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Median delay | 182.60 ps | |
| Earliest peak | 182.58 ps | return 311 (87.0 uA, 132.6 ns after the one before) |
| Latest peak | 182.75 ps | return 34 (5.0 uA, 49.8 ns after the one before) |
| Delay spread | 0.172 ps | |
| Timing resolution (largest step at a peak time) | 7.24 ps | |
| Simulated points | 1284766 | |
| ngspice wall time | 32.1 s | |

## ff_cold

The corner is ff, 1.32 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_cold.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 60.20 dBOhm (1023.5 Ohm) | |
| Mean peak error | +0.519 dB | |
| Lowest peak error | +0.518 dB | return 1251 (6.3 uA, 130.1 ns after the one before) |
| Highest peak error | +0.520 dB | return 1234 (5.3 uA, 196.2 ns after the one before) |
| Largest peak error magnitude | 0.520 dB | return 1234 (5.3 uA, 196.2 ns after the one before) |
| Median delay | -328.29 ps | |
| Earliest peak | -328.30 ps | return 1876 (84.0 uA, 56.0 ns after the one before) |
| Latest peak | -328.23 ps | return 1251 (6.3 uA, 130.1 ns after the one before) |
| Delay spread | 0.070 ps | |
| Timing resolution (largest step at a peak time) | 4.21 ps | |
| Simulated points | 1475722 | |
| ngspice wall time | 39.2 s | |

## ff_hot

The corner is ff, 1.32 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 59.14 dBOhm (905.7 Ohm) | |
| Mean peak error | +0.480 dB | |
| Lowest peak error | +0.479 dB | return 276 (5.2 uA, 185.1 ns after the one before) |
| Highest peak error | +0.482 dB | return 466 (5.3 uA, 178.7 ns after the one before) |
| Largest peak error magnitude | 0.482 dB | return 466 (5.3 uA, 178.7 ns after the one before) |
| Median delay | -328.43 ps | |
| Earliest peak | -328.45 ps | return 814 (99.7 uA, 67.9 ns after the one before) |
| Latest peak | -328.35 ps | return 276 (5.2 uA, 185.1 ns after the one before) |
| Delay spread | 0.093 ps | |
| Timing resolution (largest step at a peak time) | 4.58 ps | |
| Simulated points | 1398130 | |
| ngspice wall time | 38.3 s | |

## ff_hot_1v08

The corner is ff, 1.08 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot_1v08.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 57.38 dBOhm (739.3 Ohm) | |
| Mean peak error | +0.474 dB | |
| Lowest peak error | +0.473 dB | return 689 (6.7 uA, 121.3 ns after the one before) |
| Highest peak error | +0.476 dB | return 1234 (5.3 uA, 196.2 ns after the one before) |
| Largest peak error magnitude | 0.476 dB | return 1234 (5.3 uA, 196.2 ns after the one before) |
| Median delay | -326.81 ps | |
| Earliest peak | -326.82 ps | return 986 (68.6 uA, 157.6 ns after the one before) |
| Latest peak | -326.72 ps | return 162 (5.8 uA, 43.8 ns after the one before) |
| Delay spread | 0.101 ps | |
| Timing resolution (largest step at a peak time) | 5.10 ps | |
| Simulated points | 1357067 | |
| ngspice wall time | 40.1 s | |

## ss_cold_bcs

The corner is ss, 1.08 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold_bcs.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 56.67 dBOhm (681.3 Ohm) | |
| Mean peak error | +0.575 dB | |
| Lowest peak error | +0.573 dB | return 1781 (5.1 uA, 128.7 ns after the one before) |
| Highest peak error | +0.576 dB | return 1140 (5.1 uA, 102.0 ns after the one before) |
| Largest peak error magnitude | 0.576 dB | return 1140 (5.1 uA, 102.0 ns after the one before) |
| Median delay | -327.32 ps | |
| Earliest peak | -327.33 ps | return 185 (37.7 uA, 17.2 ns after the one before) |
| Latest peak | -327.23 ps | return 1781 (5.1 uA, 128.7 ns after the one before) |
| Delay spread | 0.093 ps | |
| Timing resolution (largest step at a peak time) | 4.85 ps | |
| Simulated points | 1436954 | |
| ngspice wall time | 36.6 s | |

## ss_hot_bcs

The corner is ss, 1.08 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_hot_bcs.

| Figure | Value | Return |
|---|---|---|
| Midband transimpedance | 55.81 dBOhm (617.1 Ohm) | |
| Mean peak error | +0.422 dB | |
| Lowest peak error | +0.421 dB | return 689 (6.7 uA, 121.3 ns after the one before) |
| Highest peak error | +0.424 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Largest peak error magnitude | 0.424 dB | return 34 (5.0 uA, 49.8 ns after the one before) |
| Median delay | -323.64 ps | |
| Earliest peak | -323.65 ps | return 1403 (99.5 uA, 74.1 ns after the one before) |
| Latest peak | -323.55 ps | return 1476 (5.8 uA, 68.5 ns after the one before) |
| Delay spread | 0.102 ps | |
| Timing resolution (largest step at a peak time) | 4.91 ps | |
| Simulated points | 1351774 | |
| ngspice wall time | 35.3 s | |
