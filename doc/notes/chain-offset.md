# Chain offset three times the plan's

## What failed

The plan sized the sinks from a chain offset, referred to inp, with a sigma of 10 to 20 uA. Twenty
mismatch samples at tt gave 54 uA on the chain sizing before b087fb6.

## Cause

The plan's sigma was an estimate made before the chain was sized. The offset referred to inp is the
mismatch of every device in both chains, carried to the outputs and divided by the transimpedance; no
run split it by device, so which devices dominated in the first chain was not traced.

## Fix

The sinks are sized from the measured sigma, not the plan's. In the offset testbench of `signoff run signoff/seitia.toml` on commit fd37bcd, the main sink carries 67 to 132 uA over the 20 samples at tt, a mean of
90.7 uA and a sigma of 18.8 uA, which is the chain offset referred to inp. The standing current is
about 4.8 sigma, so no sample drives the main sink to zero. The loop testbench's ceiling case carries
100 uA of photocurrent, 20 uA of ambient light plus four sigma.
