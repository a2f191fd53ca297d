# Wire loads on the core's spiral nets

## What failed

The chain sizing first carried 2 fF to 4 fF of wire on each stage node. With the 10 fF of cparasitic
that the plan gives each net crossing the core (the chain input, d1 to d3 and f1 to f3), the same sizes
fell from 4.40 GHz to 3.85 GHz at ss_hot, chain alone.

## Fix

The chain search runs on the seitia_stage subcircuit itself with the chain's wire loads, and the chain
was sized again (131.6, 102.4 and 41.4 um). The chain alone then reached 4.40 GHz at ss_hot with
52.0 dBOhm at its worst corner.
