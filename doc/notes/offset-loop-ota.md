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
