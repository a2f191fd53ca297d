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
