# Offset loop OTA

The offset loop compares d3m with d3r through an rppd/cap_cmim low-pass on each chain output and a
five-transistor OTA. The OTA's output cap, XCd, is the loop's dominant pole, and the OTA output
drives the gate of the main sink XMsm.

| Part | Devices | Size | Purpose |
|---|---|---|---|
| Low-pass | XRlm, XRlr with XClm, XClr | 150 kOhm rppd (0.5 um by 288.5 um), 1.9 pF | pole near 540 kHz at tt, at least 3.5 times the highest crossing |
| Tail | XMt | 0.5 um by 1 um, gate on vbn | 0.75 uA at tt |
| Input pair | XM1 (fr), XM2 (fm) | 4 um by 16 um | weak inversion, VGS near 0.3 V |
| Pair degeneration | XRd1, XRd2 | 520 kOhm rhigh | gm R from 2.2 (ff_hot) to 4.6 (ss_cold) |
| Mirror | XM3 (diode on XM1), XM4 (output) | 9 um by 12 um | mirror load |
| Mirror source resistors | XRm3, XRm4 | 150 kOhm rhigh | lower the diode by about 0.07 V |
| Output cap | XCd | 0.85 pF (23.7 um square) | dominant pole |

The replica chain's d3r drives the diode side and d3m drives the output side. Photocurrent lowers
d3m, so the OTA output rises and the main sink takes the current. The fixed sink's gate filter cap
XCf is drawn the same size as XCd, so both sink gates see the same cap to vss.

## Results

Each loop figure comes from `signoff sim signoff/seitia.toml loop --corner CORNER -j 1` on commit
5ee176e. The margin is the least of the dark, ambient and ceiling copies of the offset loop. The
offset loop phase margin row takes the least over every loop in the testbench, which is 59.2 degrees
at ff_cold (the bias loop) and at least 68.9 degrees elsewhere.

| Corner | Crossing, dark / ambient / ceiling (kHz) | Least offset loop margin (deg) | Low-pass over the crossing | d3m - d3r in the dark (mV) |
|---|---|---|---|---|
| tt | 90.0 / 94.9 / 101.9 | 74.8 | 5.29 | 3.0 |
| ss_cold | 56.8 / 59.1 / 64.3 | 79.1 | 7.08 | -1.5 |
| ss_hot | 54.4 / 56.7 / 59.9 | 82.4 | 7.34 | 0.0 |
| ff_cold | 171.5 / 175.7 / 186.5 | 68.6 | 3.55 | 4.9 |
| ff_hot | 149.3 / 154.4 / 147.6 | 69.6 | 4.34 | 7.3 |
| ff_hot_1v08 | 109.4 / 115.0 / 114.7 | 76.5 | 5.57 | 3.0 |
| ss_cold_bcs | 105.6 / 109.0 / 117.2 | 74.5 | 5.69 | -2.0 |

The crossing spans 54.4 to 186.5 kHz, 3.43 times against the window's 4. The supply figure is the
worst of the 10 samples from `signoff sim signoff/seitia.toml supply --corner CORNER -j 1`, shown
beside the nine-transistor OTA of commit 0701d66 run the same way.

| Corner | Supply gain, five transistors (dB) | Supply gain, nine transistors (dB) |
|---|---|---|
| tt | -31.8 | -35.0 |
| ss_cold | -35.1 | -31.8 |
| ss_hot | -34.6 | -32.8 |
| ff_cold | -29.2 | -32.9 |
| ff_hot | -30.6 | -35.6 |

Over the 20 samples of `signoff sim signoff/seitia.toml offset --corner tt -j 1` the output offset is
at most 0.82 mV (0.70 mV on 0701d66), and d3m - d3r spans -0.01 to 5.8 mV with a sigma of 1.8 mV,
where the nine-transistor OTA gave -10.8 to 3.1 mV with a sigma of 4.1 mV.

## Systematic offset

The loop holds d3m - d3r at the OTA's input offset, and the supply rejection rests on that
difference. In a five-transistor OTA the two drains of the pair sit at different voltages. XM2's
drain is the sink gate, 0.54 to 0.61 V in the dark, while XM1's drain sits a diode and a source
resistor below vdd, 0.53 V at ss_cold and 0.88 V at ff_hot. The halo NMOS has a gm/gds of only 10 to
30 near 0.15 V of drain voltage at 105 C, so that difference sets the offset, and degeneration does
not reduce it. The PMOS mirror's own output conductance is about 40 times lower and adds little.

Two changes hold the offset down. The pair is 16 um long, which raises its VGS by 0.04 V at ff_cold
and 0.08 V at ff_hot and leaves XM2 at least 0.14 V (tt). The mirror source resistors lower the diode
towards the output level. A larger drop is not available, because XM1 then nears triode at the slow
corners and the crossing falls towards 50 kHz. The table shows the forms that were tried with
`signoff sim ... loop`, each on 0701d66 with the rppd low-pass and the OTA changed, and the last
one on 5ee176e.

| Form | d3m - d3r in the dark, least to most (mV) | Lowest and highest crossing (kHz) |
|---|---|---|
| 4 by 4 um pair, no mirror resistors, 0.93 pF | -1.0 to 13.9 | 55.0 (ss_hot) to 190.2 (ff_cold) |
| 4 by 16 um pair, no mirror resistors, 0.93 pF (ff_hot_1v08 not run) | -0.8 to 9.2 | 51.1 (ss_hot) to 176.9 (ff_cold) |
| 4 by 16 um pair, 250 kOhm mirror resistors, 0.85 pF | -3.4 to 6.3 | 51.9 (ss_hot) to 184.0 (ff_cold) |
| 4 by 16 um pair, 150 kOhm mirror resistors, 0.85 pF (built) | -2.0 to 7.3 | 54.4 (ss_hot) to 186.5 (ff_cold) |

The first form already met every row. It gave -30.8 dB (tt), -33.3 dB (ss_cold), -34.0 dB (ss_hot),
-29.1 dB (ff_cold) and -29.7 dB (ff_hot) in the supply testbench. The offset of the built form still
spans 9 mV, against 1.8 mV for the nine-transistor OTA, whose pair drains both sit on PMOS diodes.
This costs 3 to 5 dB of supply rejection at tt, ff_cold and ff_hot and gains 2 to 3 dB at ss_cold and
ss_hot, with at least 9 dB left against the -20 dB row (ff_cold).

Note that at ff_cold the tail keeps only 0.08 V (about four thermal voltages), because the chain sits
lowest there and the longer pair takes more VGS.

## Crossing over the corners

The loop's crossing is close to Zt × gms × Gm / (2π Cd), where Zt is the chain's DC transimpedance
from inp to d3m - d3r, gms the main sink's transconductance with its source resistance, and Gm / Cd
the OTA's transconductance over its output cap. The table splits the nine-transistor OTA of commit
9d0b58b this way. The figures come from the deck that `signoff sim signoff/seitia.toml loop --corner
CORNER` writes on that commit, run again with `ngspice -b` after a 0 V source was placed in series
with the drain of XMsm.

| Corner | Crossing, dark to ceiling (kHz) | Zt (Ohm) | gms in the dark (mS) | Gm / Cd (1/us) |
|---|---|---|---|---|
| tt | 141 to 180 | 954 | 0.80 | 1.19 |
| ss_cold | 90 to 118 | 948 | 0.79 | 0.77 |
| ss_hot | 75 to 102 | 823 | 0.63 | 0.92 |
| ff_cold | 285 to 348 | 1221 | 0.98 | 1.58 |
| ff_hot | 234 to 294 | 985 | 0.79 | 1.94 |
| ff_hot_1v08 | 166 to 214 | 735 | 0.76 | 1.90 |
| ss_cold_bcs | 165 to 211 | 772 | 0.92 | 1.50 |

From ss_hot to ff_cold, the two corners that bound the window, every factor rises. Zt rises 1.48
times, gms 1.56 times and Gm / Cd 1.72 times. Fast passives move the crossing 1.84 times (ss_cold_bcs
against ss_cold), mostly through rhigh and the cap in Gm / Cd. The supply moves it 1.41
times through Zt (ff_hot against ff_hot_1v08), temperature 1.2 times and the transistors about 1.2
times.

No resistor family cancels the passive corner. Every kit resistor is lower with fast passives, so
Gm / Cd always rises there, at least by the cap's 1.22 times. ss_hot and ff_cold also have nearly the
same ratio of rhigh to rppd (0.93 and 0.98), so no choice between the two in the OTA separates them.
The factor that could still move was gms, so the sinks are degenerated with 1.3 kOhm of rppd (XRsx
and XRsm), the most that the ff_hot ceiling allows (233 uA, with 0.23 V left across XMsm). gms then
spreads 1.38 times from ss_hot to ff_cold and 1.0 to 1.14 times from dark to ceiling. The reference
resistor XRr follows at twenty times the sink's, and XMp2 is degenerated with 17.8 kOhm, so the
standing current rises less from ss_hot to ff_cold. It is 108 uA at tt and 81 uA at ss_cold.

Note that ff_hot's ceiling crosses below its ambient, because the sink there is at the edge of
saturation.

## Earlier forms

The first OTA had five transistors with its inputs divided towards vdd. It failed in four ways:

1. The divider left the output-side NMOS with 37 mV across it, in triode, which gave 9 to 25 mV of
   d3m - d3r offset at the ff corners.
2. At 0.35 uA the halo NMOS had an intrinsic gain near 30 even at long channels, which held the loop
   gain down.
3. With an undegenerated pair the crossing spread 6.6 times over the corners (43 to 283 kHz).
4. At the ff_hot ceiling (550 uA) a 10 um by 0.5 um main sink fell into triode.

The divider was dropped, and a nine-transistor symmetric OTA replaced it. Its pair drove two PMOS
diodes, and the output came from two long mirrors and a degenerated NMOS mirror, so both pair drains
sat at the same voltage. After the chain redesign it crossed between 53.2 kHz (ss_hot) and 189.1 kHz
(ff_cold) on commit 71faa7a, with 59.3 degrees or more of margin and its low-pass (150 kOhm rhigh)
3.41 times above the highest crossing. Its d3m - d3r in the dark was -2.3 to -4.1 mV.

A version of that OTA with 3 um by 4 um mirrors and 675 kOhm of degeneration (commit 2337741) crossed
between 52.8 and 189.4 kHz, but the ss_cold supply figure fell from -29.0 dB to -24.7 dB. The higher
sink gate had moved the systematic offset from 0.3 to 2.2 mV to -3.7 to -5.6 mV, and a 10 % change in
the width of one output mirror device alone moved the ss_cold figure to -18.2 dB or -21.2 dB. If
you change this OTA, run the supply testbench at ss_cold and ss_hot as well as the loop testbench,
because the loop testbench does not show that sensitivity.
