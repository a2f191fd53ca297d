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
every corner. Both misses stand in signoff/pending under offset_loop_crossing. The
OTA's degeneration was not rescaled with the chain gain, which is the plan's fix for finding 14 of the
second review; that is open work.
