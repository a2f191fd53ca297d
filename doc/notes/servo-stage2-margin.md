# Stage 2 servo margin

## What failed

The loop testbench gave the stage 2 servo 56 degrees of margin at tt, with its crossing at 990 kHz,
within a factor of two of the 1.6 MHz pole of its sensing filter.

## Cause

Both servos share one OTA design, but d2 sits on a higher node impedance than d1, so the stage 2
loop has about 9 dB more gain.

## Fix

The stage 2 OTA runs from half the tail current of the stage 1 OTA. Its margin is now 60 degrees or
more at every corner.

## Later changes

Commit cc6e29f rebuilt both servo OTAs: the drains and vref are divided to 0.8 of their level, so the
OTA tails stay out of triode at ss_cold, and the pairs (4 um by 4 um) and mirrors (1 um by 8 um) are
long for a small offset. The stage 2 loop's gain then fell, and commit c013af7 gave XMt2 the same
8 um length as XMt1, because with half the tail current the stage 2 servo had not settled by the end
of the startup testbench at ss_hot. In `signoff run signoff/seitia.toml` on commit fd37bcd the stage 2
loop gain at 1 Hz is 6.6 dB at tt, its crossing lies between 10 kHz (tt) and 209 kHz (ss_cold_bcs)
and its margin is 83 degrees or more wherever it regulates. At ff_cold and ff_hot its bleed is off
(the OTA output within 0.1 V of vdd), so that servo has no loop there and the testbench reports it
as idle.
