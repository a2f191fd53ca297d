# Exact condition meeting the spiral's own pole

## What failed

On the first chain with bleeds, the exact cancellation condition gave stage 1 a spiral of 1.39 nH,
where the zero met a real pole at 22 GHz. The chain's bandwidth at that value was 3.6 GHz at tt in
the chain model, against 6.2 GHz at 3.8 nH.

## Cause

Adding the spiral adds one pole and one zero. The new pole starts beside the zero at high frequency
and falls with it as 1/l. The zero overtakes it near 1.4 nH, which the search counted as a meeting,
although that pole did not exist without the spiral. The pole that limits the band, the output pole
of stage 3 near 5.4 GHz, was met only at 4.1 nH.

## Fix

A pole whose magnitude falls faster than l^-0.5 across the step in which the zero passes it is the
spiral's own and is passed over. Among the remaining meetings below the ceiling, the one with the
lowest pole is taken, because that is the pole that limits the band. On the thesis's single stage both
rules give the same value as before, since it has one real pole. The stage-model tests hold a chain
in which the zero overtakes the spiral's own pole and one with two real poles.
