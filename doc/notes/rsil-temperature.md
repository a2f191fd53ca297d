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
about R squared, a factor of four across the corners.

## Fix

The first circuit put an rhigh of about 1.4 times the rsil in series, whose -2300 ppm/K cancels the
rsil's coefficient, but the mix still moved by about 20 % with the process. The feedback resistor is
now 15 % rsil and 85 % rppd, the family of the loads and of the bias reference. It moves by about
10 % with the process, like the loads, and by about +600 ppm/K with temperature, which partly offsets
the fall of gm at the hot corners. Note that the feedback path still carries the rsil that the
technique asks for.
