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

In `signoff sim signoff/seitia.toml loop --corner CORNER` on commit 71faa7a the crossing is within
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

A first version (commit 2337741) had 3 um by 4 um mirrors and 675 kOhm of degeneration in the OTA.
It crossed between 52.8 and 189.4 kHz, but `signoff sim signoff/seitia.toml supply
--corner ss_cold` fell from -29.0 dB to -24.7 dB. The supply rejection rests on d3m and d3r sitting
at the same level, and the higher sink gate (0.56 V in the dark, 0.43 V before) had moved the OTA's
systematic offset from 0.3 to 2.2 mV to -3.7 to -5.6 mV. A 10 % change in the width of XM5 alone
moved the ss_cold figure to -18.2 dB or -21.2 dB. On commit 71faa7a the d3 difference in the dark is
-2.3 to -4.1 mV, and the supply testbench gives -33.4 (tt), -29.1 (ss_cold), -30.6 (ss_hot), -33.2
(ff_cold) and -34.6 dB (ff_hot), against -31.3, -29.0, -31.7, -29.9 and -33.0 dB on commit 9d0b58b.
The loop's gain at 1 Hz is 20 to 27 dB, 1 to 4 dB below the earlier figure, so d3m and d3r differ
by 7 to 11 mV at the ceiling.

The other testbenches on commit 71faa7a give a pulse peak error of 0.19 dB at tt and 0.17 dB at
ss_hot with 0.17 ps and 0.16 ps of timing difference, a start ratio of 1 at ss_cold, 1.40 uA (tt)
and 1.73 uA (ff_hot_1v08) of input noise, and at most 0.96 mV of output offset over the 20 samples
at tt.

## Five-transistor OTA and rppd low-pass, tried again

The specification asks for a five-transistor OTA and an rppd low-pass. Both were built again on
commit 5ee176e, without the input divider: a 4 um by 16 um NMOS pair degenerated by 520 kOhm of
rhigh, a 9 um by 12 um PMOS mirror with 150 kOhm source resistors, a 0.85 pF output cap, and
150 kOhm of rppd (0.5 um by 288.5 um) in each low-pass. The forms tried, each with `signoff sim
signoff/seitia.toml loop --corner CORNER -j 1` at every corner:

| Form | d3m - d3r in the dark (mV) | Crossing (kHz) |
|---|---|---|
| 4 by 4 um pair, no mirror resistors, 0.93 pF | -1.0 to 13.9 | 55.0 (ss_hot) to 190.2 (ff_cold) |
| 4 by 16 um pair, no mirror resistors, 0.93 pF (ff_hot_1v08 not run) | -0.8 to 9.2 | 51.1 to 176.9 |
| 4 by 16 um pair, 250 kOhm mirror resistors, 0.85 pF | -3.4 to 6.3 | 51.9 to 184.0 |
| 4 by 16 um pair, 150 kOhm mirror resistors, 0.85 pF | -2.0 to 7.3 | 54.4 to 186.5 |

The last form holds the window, with 68.6 degrees or more of offset loop margin, 0.82 mV of output
offset at worst over 20 samples at tt, and supply gains of -31.8 (tt), -35.1 (ss_cold), -34.6
(ss_hot), -29.2 (ff_cold) and -30.6 dB (ff_hot), against -35.0, -31.8, -32.8, -32.9 and -35.6 dB
for the nine-transistor OTA. Its systematic offset is larger because the pair's two drains sit at
different voltages (the sink gate on one side, a diode below vdd on the other) and the halo NMOS
has a gm/gds of only 10 to 30 there.

It did not keep the rows over mismatch. `signoff run signoff/seitia.toml` on commit 3fdaf22 (core
extracted) gave 3.743 GHz at worst over the 20 samples at ss_hot, with 11 of 140 samples below
4 GHz, and 54.51 dBOhm at ff_hot_1v08 and 54.82 dBOhm at ss_cold_bcs over mismatch, where the
nine-transistor OTA gives 4.011 GHz, 54.67 dBOhm and 55.06 dBOhm. Two causes were separated in
copies of the project on the circuits of commit 3fdaf22 with only the offset loop changed (`signoff
sim signoff/seitia.toml ac --corner ss_hot --samples 0`, core extracted). The copies were not kept.

| Offset loop | Bandwidth at ss_hot (GHz) |
|---|---|
| nine transistors, 150 kOhm rhigh low-pass (built) | 4.311 |
| five transistors, 150 kOhm rhigh low-pass | 4.304 |
| five transistors, 150 kOhm rppd low-pass, one piece | 4.101 |
| five transistors, 150 kOhm rppd low-pass, 20 kOhm and 130 kOhm in series | 4.282 |
| five transistors, 25 kOhm rppd low-pass with 11 pF | 4.320 |

The rppd low-pass has five times rhigh's area for the same resistance. The kit's model puts half of
each resistor's body capacitance on each end, about 10 fF on d3 for 288.5 um by the bandwidth that it costs, and d3 is the chain's
most sensitive node (0.021 GHz per fF at ss_hot, chain-gain-bandwidth.md). Splitting the resistor
leaves the first piece's share. A 25 kOhm low-pass keeps the bandwidth, but it loads d3 six times
more heavily at signal frequencies and costs 0.1 dB of transimpedance at ff_hot_1v08 (55.19 against
55.29 dBOhm), with 54.44 dBOhm at worst over its 20 samples. The five-transistor OTA with the rhigh
low-pass, run over 20 samples at ss_hot, ff_hot_1v08 and ss_cold_bcs, gave 3.998 GHz and 54.51 dBOhm
at worst. That last loss was not traced further. The larger systematic offset, which the loop
writes into d3m - d3r and so into the main chain's bias, is the likely cause.

The nine-transistor OTA and its rhigh low-pass therefore stay, and `offset_loop_ota` stands in
signoff/pending with these figures. Both would fit once the chain has bandwidth and transimpedance
margin over mismatch.
