# Spiral facing the drain

## What failed

With each spiral between its stage's drain and the feedback joint (rsil from the joint to the
gate, as the block table first drew it), the first chain sizing reached 4.75 GHz at tt. The same
sizes with the spiral turned round, from the joint to the gate, reached 5.52 GHz. Both figures come
from the chain alone, loaded with 40 fF, in an exploratory ngspice sweep that was not kept.

## Cause

Above about 1.6 GHz each spiral port is Rsi to ground (1 kOhm at 3 nH, less for larger l).
On a drain of about 200 ohm that shunt takes a large share of the stage gain, while on the gate
of a shunt-feedback stage, the lowest-impedance node, it costs little.

## Fix

The rsil and rhigh run from the drain to the joint fb, and the spiral runs from fb to the stage
input. seitia_stage keeps its ports. The chain model and every bench use this orientation.

The chain model now compares both orders for every stage at tt (`make inductors`, doc/inductors.md,
section Spiral order) and keeps the spiral on the input side for all three stages.
