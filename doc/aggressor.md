# Supply aggressor on the behavioural model

The fitted behavioural model of the front end (seitia_model, compiled with OpenVAF) is run at each corner with a TDC-like aggressor on its supply. A square wave of 30 mV peak to peak at 312.5 MHz, with 50 ps edges and equal halves, is placed in series with the corner's dc vdd. It is centred on that vdd and starts at mid-rise, so the operating point sits at its mean. The aggressor toggles on every cycle and holds no random draw. One 10 uA return (the pulse train's trapezoid) starts at 720 ns, on a rising edge of the aggressor.

The differential output outp - outn is resampled every 10 ps over 128 aggressor periods, from 307.2 ns (after 96 periods of start-up) to 716.8 ns, which ends before the return. The spectrum takes a Hann window over that whole number of periods, so every aggressor harmonic falls on a bin and is given its exact amplitude. Amplitudes are peak values of each component. The largest spur is the largest bin above the first 3, which hold the dc under the window. The supply gain is the output's amplitude at the aggressor frequency over the aggressor's own, taken from the same window of the PWL.

The return's peak is taken between its start and 3 ns later, above the mean output over the aggressor period before it, so the ripple at the peak counts against it. The page gives that peak over the largest spur in dB.

The transient runs at reltol 1e-6 with steps bounded at 5 ps. The window counts as settled when the output at 312.5 MHz differs between its two halves by at most 1 %. A corner is listed as a miss when its window has not settled, when its supply gain exceeds the -20 dB of the supply_rejection row in signoff/seitia.limits.toml, or when the return does not stand above the largest spur.

## Run

This page and its figure come from `python3 -m seitia.records aggressor --runs build/signoff/seitia.sim.model/spec/model --out-md doc/aggressor.md --out-png doc/plots/aggressor.png --label 'model fitted by signoff sim model on 5c7ce41 (clean)'` (model fitted by signoff sim model on 5c7ce41 (clean)). The record holds no random draw. You can find each corner's deck, log and waveform in build/records/CORNER/aggressor if you need to look closer.

![Output spectrum and the return on the ripple at every corner](plots/aggressor.png)

## Misses

Every corner settled, kept its supply gain within -20 dB and held the return above the largest spur.

## tt

The corner is tt, 1.2 V, 27 C, and its model is read from build/signoff/seitia.sim.model/spec/model/tt.

| Figure | Value |
|---|---|
| Largest spur | 355.97 uV at 312.50 MHz |
| Output at 312.5 MHz | 355.97 uV |
| Supply gain at 312.5 MHz | -34.59 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 8.009 mV, 1020 ps after its start |
| Return peak over the largest spur | 27.04 dB |
| Simulated points | 158097 |
| ngspice wall time | 1.3 s |

## ss_cold

The corner is ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold.

| Figure | Value |
|---|---|
| Largest spur | 452.50 uV at 312.50 MHz |
| Output at 312.5 MHz | 452.50 uV |
| Supply gain at 312.5 MHz | -32.50 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 8.123 mV, 1020 ps after its start |
| Return peak over the largest spur | 25.08 dB |
| Simulated points | 156632 |
| ngspice wall time | 1.3 s |

## ss_hot

The corner is ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_hot.

| Figure | Value |
|---|---|
| Largest spur | 385.50 uV at 312.50 MHz |
| Output at 312.5 MHz | 385.50 uV |
| Supply gain at 312.5 MHz | -33.90 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 6.815 mV, 1020 ps after its start |
| Return peak over the largest spur | 24.95 dB |
| Simulated points | 154633 |
| ngspice wall time | 2.0 s |

## ff_cold

The corner is ff, 1.32 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_cold.

| Figure | Value |
|---|---|
| Largest spur | 349.60 uV at 312.50 MHz |
| Output at 312.5 MHz | 349.60 uV |
| Supply gain at 312.5 MHz | -34.74 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 10.864 mV, 220 ps after its start |
| Return peak over the largest spur | 29.85 dB |
| Simulated points | 159936 |
| ngspice wall time | 1.9 s |

## ff_hot

The corner is ff, 1.32 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot.

| Figure | Value |
|---|---|
| Largest spur | 221.87 uV at 312.50 MHz |
| Output at 312.5 MHz | 221.87 uV |
| Supply gain at 312.5 MHz | -38.69 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 8.200 mV, 220 ps after its start |
| Return peak over the largest spur | 31.35 dB |
| Simulated points | 154879 |
| ngspice wall time | 2.0 s |

## ff_hot_1v08

The corner is ff, 1.08 V, 105 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ff_hot_1v08.

| Figure | Value |
|---|---|
| Largest spur | 296.62 uV at 312.50 MHz |
| Output at 312.5 MHz | 296.62 uV |
| Supply gain at 312.5 MHz | -36.17 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 6.170 mV, 220 ps after its start |
| Return peak over the largest spur | 26.36 dB |
| Simulated points | 153529 |
| ngspice wall time | 2.0 s |

## ss_cold_bcs

The corner is ss, 1.08 V, -40 C, res bcs, cap bcs, hbt bcs, and its model is read from build/signoff/seitia.sim.model/spec/model/ss_cold_bcs.

| Figure | Value |
|---|---|
| Largest spur | 390.31 uV at 312.50 MHz |
| Output at 312.5 MHz | 390.31 uV |
| Supply gain at 312.5 MHz | -33.79 dB |
| Change at 312.5 MHz between the window's halves | 0.000 % |
| Return peak above the ripple | 6.862 mV, 220 ps after its start |
| Return peak over the largest spur | 24.90 dB |
| Simulated points | 160720 |
| ngspice wall time | 2.0 s |
