# Offset loop OTA

## What failed

1. A plain five-transistor OTA with its inputs divided towards vdd left the output-side NMOS with
   37 mV across it, in triode, which gave 9 to 25 mV of systematic d3m - d3r offset at the ff corners.
2. At 0.35 uA the halo NMOS of the first OTA had an intrinsic gain near 30 even at long channels, which
   held the loop gain down.
3. With an undegenerated input pair the loop's unity-gain frequency spread 6.6 times over the corners
   (43 to 283 kHz), outside the 50 to 200 kHz window.
4. At the ff_hot ceiling (550 uA) a 10u/0.5u main sink fell into triode.

## Fix

The divider was dropped (d3 sits at 0.6 to 0.7 V, which leaves the OTA tail 0.26 V), and the OTA
takes its output from diode loads and long, degenerated mirrors. The pair is degenerated with rhigh
to a gm R of about 4, which brought the spread to 3.9 times (50.5 to 198.7 kHz, on the chain sizing
before b087fb6). The sinks are 14u/0.4u on a 360 ohm rppd.

With the chain of b087fb6 the crossing spans 46 kHz (ss_hot, dark) to 177 kHz (ff_cold, ceiling) in
the loop testbench, because the crossing follows the chain's DC transimpedance. The margin is still
77 degrees or more, but the plan's 50 kHz floor is missed at ss_hot.

## After the redesign

The redesign raised the chain's transimpedance by about 6 dB, which moved the crossing up as the
second review foresaw. In `signoff run signoff/seitia.toml` on commit fd37bcd the offset loop crosses
between 74 kHz (ss_hot, dark) and 346 kHz (ff_cold, ceiling), with 63.7 degrees of margin or more.
The plan's window of 50 to 200 kHz is missed at ff_cold (283 to 346 kHz), at ff_hot (233 to
292 kHz) and at the ceiling of the two crossings run as corners (213 and 209 kHz). The low-pass in front of the OTA sits 2.3 times above the
crossing at ff_cold, against the plan's 3 or more. No row of the specification holds either figure; the phase margin row, which they serve, is met at
every corner. Both misses stood in signoff/pending under offset_loop_crossing until the fix below.

## Crossing over the corners

The loop's crossing is close to Zt × gms × Gm / (2π Cd), where Zt is the chain's DC transimpedance
from inp to d3m - d3r, gms the main sink's transconductance with its source resistance, and Gm / Cd
the OTA's transconductance over its output cap. The low-pass takes a few percent off at the highest
crossing. The table splits commit 9d0b58b this way. The figures come from the deck that
`signoff sim signoff/seitia.toml loop --corner CORNER` writes on that commit, run again with
`ngspice -b` after a 0 V source was placed in series with the drain of XMsm.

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
times, gms 1.56 times and Gm / Cd 1.72 times, and the sink's gm adds 1.22 to 1.36 times from dark to
ceiling. Taken by cause, fast passives move the crossing 1.84 times (ss_cold_bcs against ss_cold),
mostly through rhigh and the cap in Gm / Cd. The supply moves it 1.41 times through Zt (ff_hot
against ff_hot_1v08), temperature 1.2 times and the transistors about 1.2 times.

No resistor family cancels the passive corner. Every kit resistor is lower with fast passives, so
an integrator's Gm / Cd always rises there, at least by the cap's 1.22 times. rhigh is the family
with the widest corner and the only one that is higher when cold, so a ratio with rppd that cancels
the passive corner doubles the spread over temperature. Also, ss_hot and ff_cold have nearly the
same ratio of rhigh to rppd (0.93 and 0.98), so no choice between the two in the OTA separates them.
Degenerating the pair with 518 kOhm of rppd instead of rhigh gave 77 to 371 kHz. The figure that
could still move was gms, because the sink's bare gm spreads 1.7 times from ss_hot to ff_cold and
the 360 Ohm source resistor carried only a third of gms.

## Fix for the crossing

The sinks are degenerated with 1.3 kOhm of rppd, which is the most that the ff_hot ceiling allows
(233 uA, with 0.23 V left across XMsm). gms then spreads 1.38 times from ss_hot to ff_cold and
1.0 to 1.14 times from dark to ceiling. XRsm stays at 360 Ohm with XRsx in series, because the
offset testbench reads the sink current across XRsm. The reference resistor follows at twenty times
the sink's. XMp2 is degenerated with 17.8 kOhm, so the standing current rises less from ss_hot to
ff_cold. It is 108 uA at tt and 81 uA at ss_cold. The OTA's PMOS mirrors are 9 um by 12 um. Their
width leaves the pair 0.21 V across it at ss_hot, where it had 0.13 V (four thermal voltages) and
lost Gm. Their length holds the OTA's systematic offset down. Cd is 0.93 pF, and the low-pass cap is
1.9 pF, which puts the low-pass 3.4 times above the highest crossing.

In `signoff sim signoff/seitia.toml loop --corner CORNER` on commit 119c782 the crossing is within
the window at every corner.

| Corner | Crossing, dark / ambient / ceiling (kHz) | Low-pass over the crossing | Least offset loop margin (deg) |
|---|---|---|---|
| tt | 89.9 / 92.9 / 100.0 | 5.07 | 72.0 |
| ss_cold | 55.1 / 57.3 / 62.4 | 5.10 | 76.1 |
| ss_hot | 53.2 / 55.4 / 59.9 | 7.40 | 80.1 |
| ff_cold | 173.3 / 177.8 / 189.1 | 3.41 | 59.3 |
| ff_hot | 155.9 / 159.3 / 157.4 | 5.71 | 67.5 |
| ff_hot_1v08 | 114.2 / 117.3 / 119.6 | 7.51 | 75.2 |
| ss_cold_bcs | 103.8 / 107.1 / 115.6 | 5.58 | 72.5 |

The least margin over all loops is unchanged, 57.0 degrees in the bias loop at ff_cold. The spread is
now 3.55 times against the window's 4, so about 6 % is left at each end. Note that ff_hot's
ceiling crosses below its ambient, because the sink there is at the edge of saturation.

A first version (commit f0478dc) had 3 um by 4 um mirrors and 675 kOhm of degeneration in the OTA.
It crossed between 52.8 and 189.4 kHz, but `signoff sim signoff/seitia.toml supply
--corner ss_cold` fell from -29.0 dB to -24.7 dB. The supply rejection rests on d3m and d3r sitting
at the same level, and the higher sink gate (0.56 V in the dark, 0.43 V before) had moved the OTA's
systematic offset from 0.3 to 2.2 mV to -3.7 to -5.6 mV. A 10 % change in the width of XM5 alone
moved the ss_cold figure to -18.2 dB or -21.2 dB. On commit 119c782 the d3 difference in the dark is
-2.3 to -4.1 mV, and the supply testbench gives -33.4 (tt), -29.1 (ss_cold), -30.6 (ss_hot), -33.2
(ff_cold) and -34.6 dB (ff_hot), against -31.3, -29.0, -31.7, -29.9 and -33.0 dB on commit 9d0b58b.
The loop's gain at 1 Hz is 20 to 27 dB, 1 to 4 dB below the earlier figure, so d3m and d3r differ
by 7 to 11 mV at the ceiling.

The other testbenches on commit 119c782 give a pulse peak error of 0.19 dB at tt and 0.17 dB at
ss_hot with 0.17 ps and 0.16 ps of timing difference, a start ratio of 1 at ss_cold, 1.40 uA (tt)
and 1.73 uA (ff_hot_1v08) of input noise, and at most 0.96 mV of output offset over the 20 samples
at tt.
