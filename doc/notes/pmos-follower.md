# PMOS followers in the buffer

## What failed

PMOS followers in their own n-wells were tried in place of the NMOS followers, to recover the buffer's
loss. They raised the midband transimpedance by 0.8 to 1.0 dB at every corner, but once each
follower's n-well was counted on its output (about 15 fF for a 40 um device, which the PMOS model
leaves out) the bandwidth at ss_hot fell from 4.20 GHz to 3.89 GHz. The outputs also sat at 0.67 V
to 0.79 V, where the next stage's PMOS input is nearly off at 1.08 V.

## Cause

The follower's output carries the well-to-substrate junction of its own n-well, and a PMOS needs
about 2.5 times the width of an NMOS for the same gm.

## Fix

The NMOS followers stay. This was the third attempt on the transimpedance row and is recorded in
chain-gain-bandwidth.md.
