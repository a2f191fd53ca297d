# Wire loads on the core's spiral nets

## What failed

The chain sizing first carried 2 fF to 4 fF of wire on each stage node. With the 10 fF of cparasitic
that the plan gives each net crossing the core (the chain input, d1 to d3 and f1 to f3), the same sizes
fell from 4.40 GHz to 3.85 GHz at ss_hot, chain alone. Later, those 10 fF loads sat inside
seitia_chain, where an extraction of the drawn core would have dropped them.

## Fix

The 10 fF loads now sit in seitia_open, on every net that leaves the core (both chains' inputs,
drains and fb nodes, the bleed gates, vbn, vref and vpg), because no layout draws those nets. The
2 fF loads inside the stages and the bias stand for their short internal nets and are replaced by the
extracted wiring once the core is drawn. The chain is sized with all of them in place.
