# Peak time on a settled pulse top

## What failed

At ff_cold the first full run gave a peak-time difference of 567 ps between the 10 uA and 50 uA
pulses, while their waveforms lie on top of each other.

## Cause

A 1 ns pulse settles well inside the chain's bandwidth, so the top is flat to within 0.1 %. The
50 uA response had an early overshoot 0.07 % above its settled top and the 10 uA response did not,
so the largest sample sat at the start of one top and the end of the other.

## Fix

The peak time is now the centre of the span around the largest sample in which the output stays
within 5 % (0.45 dB) of its peak, which is the peak itself on a sharp response and the middle of a
settled top. The peak height is unchanged. With the same waveforms the difference is 0.3 ps to 1.2 ps
at every corner.
