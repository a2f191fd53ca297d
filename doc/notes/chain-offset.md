# Chain offset three times the plan's

## What failed

The plan sized the sinks from a chain offset, referred to inp, with a sigma of 10 to 20 uA. Twenty
mismatch samples at tt gave 54 uA, on the chain sizing before b087fb6. The sigma has not been measured
again on the final sizing.

## Fix

The sinks stand at about 220 uA at tt, four times the measured sigma, and the loop bench's ceiling case
carries 236 uA of photocurrent. The standing current lifts d3 in both chains by about 0.12 V at tt.
