# Supply aggressor on the behavioural model

The fitted behavioural model of the front end (seitia_model, compiled with OpenVAF) is run at each corner with a TDC-like aggressor on its supply. A square wave of 30 mV peak to peak at 312.5 MHz, with 50 ps edges and equal halves, is placed in series with the corner's dc vdd. It is centred on that vdd and starts at mid-rise, so the operating point sits at its mean. The aggressor toggles on every cycle and holds no random draw. One 10 uA return (the pulse train's trapezoid) starts at 720 ns, on a rising edge of the aggressor.

The differential output outp - outn is resampled every 10 ps over 128 aggressor periods, from 307.2 ns (after 96 periods of start-up) to 716.8 ns, which ends before the return. The spectrum takes a Hann window over that whole number of periods, so every aggressor harmonic falls on a bin and is given its exact amplitude. Amplitudes are peak values of each component. The largest spur is the largest bin above the first 3, which hold the dc under the window. The supply gain is the output's amplitude at the aggressor frequency over the aggressor's own, taken from the same window of the PWL.

The return's peak is taken between its start and 3 ns later, above the mean output over the aggressor period before it, so the ripple at the peak counts against it. The page gives that peak over the largest spur in dB.

The transient runs at reltol 1e-6 with steps bounded at 5 ps. The window counts as settled when the output at 312.5 MHz differs between its two halves by at most 1 %. A corner is listed as a miss when its window has not settled, when its supply gain exceeds the -20 dB of the supply_rejection row in signoff/seitia.limits.toml, or when the return does not stand above the largest spur.

## Run

This page and its figure come from `python3 -m seitia.records aggressor --runs build/signoff/seitia.sim.model/spec/model --out-md doc/aggressor.md --out-png doc/plots/aggressor.png --label 'model fitted by signoff sim model on 48fe223 (changed)'` (model fitted by signoff sim model on 48fe223 (changed)). The record holds no random draw. You can find each corner's deck, log and waveform in build/records/CORNER/aggressor if you need to look closer.

![Output spectrum and the return on the ripple at every corner](plots/aggressor.png)

## Misses

Every corner settled, kept its supply gain within -20 dB and held the return above the largest spur.

## tt

The corner is tt, 1.2 V, 27 C, and its model is read from build/signoff/seitia.sim.model/spec/model/tt.

| Figure | Value |
|---|---|
| Largest spur | 456.94 uV at 312.50 MHz |
| Output at 312.5 MHz | 456.94 uV |
| Supply gain at 312.5 MHz | -32.42 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 8.712 mV, 240 ps after its start |
| Return peak over the largest spur | 25.60 dB |
| Simulated points | 154001 |
| ngspice wall time | 1.4 s |

## ss_cold

The corner is ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold.

| Figure | Value |
|---|---|
| Largest spur | 683.22 uV at 312.50 MHz |
| Output at 312.5 MHz | 683.22 uV |
| Supply gain at 312.5 MHz | -28.93 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 7.377 mV, 1030 ps after its start |
| Return peak over the largest spur | 20.67 dB |
| Simulated points | 153824 |
| ngspice wall time | 1.5 s |

## ss_hot

The corner is ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_hot.

| Figure | Value |
|---|---|
| Largest spur | 476.98 uV at 312.50 MHz |
| Output at 312.5 MHz | 476.98 uV |
| Supply gain at 312.5 MHz | -32.05 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 7.856 mV, 1020 ps after its start |
| Return peak over the largest spur | 24.33 dB |
| Simulated points | 153352 |
| ngspice wall time | 1.4 s |

## ff_cold

The corner is ff, 1.32 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_cold.

| Figure | Value |
|---|---|
| Largest spur | 456.70 uV at 312.50 MHz |
| Output at 312.5 MHz | 456.70 uV |
| Supply gain at 312.5 MHz | -32.42 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 10.458 mV, 220 ps after its start |
| Return peak over the largest spur | 27.20 dB |
| Simulated points | 150409 |
| ngspice wall time | 1.4 s |

## ff_hot

The corner is ff, 1.32 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot.

| Figure | Value |
|---|---|
| Largest spur | 336.71 uV at 312.50 MHz |
| Output at 312.5 MHz | 336.71 uV |
| Supply gain at 312.5 MHz | -35.07 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 9.256 mV, 220 ps after its start |
| Return peak over the largest spur | 28.78 dB |
| Simulated points | 151280 |
| ngspice wall time | 1.5 s |

## ff_hot_1v08

The corner is ff, 1.08 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot_1v08.

| Figure | Value |
|---|---|
| Largest spur | 356.28 uV at 312.50 MHz |
| Output at 312.5 MHz | 356.28 uV |
| Supply gain at 312.5 MHz | -34.58 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 7.474 mV, 220 ps after its start |
| Return peak over the largest spur | 26.44 dB |
| Simulated points | 154840 |
| ngspice wall time | 1.4 s |

## ss_cold_bcs

The corner is ss, 1.08 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold_bcs.

| Figure | Value |
|---|---|
| Largest spur | 442.22 uV at 312.50 MHz |
| Output at 312.5 MHz | 442.22 uV |
| Supply gain at 312.5 MHz | -32.70 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 6.893 mV, 220 ps after its start |
| Return peak over the largest spur | 23.86 dB |
| Simulated points | 149978 |
| ngspice wall time | 1.4 s |

## ss_hot_bcs

The corner is ss, 1.08 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_hot_bcs.

| Figure | Value |
|---|---|
| Largest spur | 339.09 uV at 312.50 MHz |
| Output at 312.5 MHz | 339.09 uV |
| Supply gain at 312.5 MHz | -35.01 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 6.162 mV, 220 ps after its start |
| Return peak over the largest spur | 25.19 dB |
| Simulated points | 153569 |
| ngspice wall time | 1.4 s |
