# Feedback zero walking off its pole over temperature

## What failed

A chain sized at tt alone (58.6 dBOhm, 5.8 GHz, chain only) fell to 1.3 GHz at ss_hot and peaked by
3.8 dB at ff_cold. A search over the five corners with rsil-only feedback found no sizing better than
44 dBOhm at the worst corner with 4.8 GHz everywhere. Both results come from exploratory ngspice
sweeps of the chain alone that were not kept.

## Cause

rsil has a temperature coefficient of +3100 ppm/K and a process spread of about 14 %, so the
feedback resistance moves from 0.68 (ff_cold) to 1.42 (ss_hot) times its typical value. The feedback
zero R/L rises with R while the pole that it cancels falls roughly as 1/R, so the pair separates by
about R squared, a factor of four across the corners. At ss_hot the cancellation is lost and the
chain falls back towards its bandwidth with the spirals shorted.

## Fix

Each feedback resistor is an rsil in series with an rhigh of about 1.4 times its value. The rhigh's
-2300 ppm/K cancels the rsil's coefficient, which leaves the process spread of about 20 %. The same
five-corner search then reached 50.7 dBOhm at the worst corner. Note that this departs from a feedback
path of rsil alone.
