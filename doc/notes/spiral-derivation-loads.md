# Loads left out of the spiral derivation

## What failed

Stage 1's spiral was derived on the chain model of seitia_chain.sp alone, which gave an exact
cancellation value of 3.91 nH at tt. When the wire loads moved to seitia_open and the core was
drawn, the chain's nets gained capacitance that the chain model no longer read: the 10 fF wire
load on each net that leaves the core, and the drawn core's wiring and the extra gate fringe of
its single-finger transistors. The inp node alone carries about 100 fF of them. The spiral then sat
well below the value that cancels the photodiode pole on the circuit that is signed off, and the
extracted front end reached 3.59 GHz at ss_hot.

A hand run of the chain model on a copy of the circuits, with the wire loads alone added to the
chain, put the exact value at 4.22 nH. With the drawn core's estimate added as well it rose to
5.14 nH, above the 5 nH limit, which the derivation then applied to the exact value and so would
have left stage 1 with no derived spiral.

## Fix

seitia/core_loads.py adds both sets of loads to the chain that the model reads: the wire loads as
seitia_open places them, and the drawn core's wiring and finger fringe from the fit of its
extraction per um of device width (the same figures that tools/chain_search.py uses). `make
inductors` on the circuits of commit 3146cba derives 5.14 nH exactly and 11.52 nH by equation 5.4
at tt (doc/inductors.md). The 5 nH limit keeps a
spiral's self-resonance at 12 GHz or more, so it bounds the spiral that is built, and the damping
factor is now lowered until the damped value lies within it and the whole front end's step
overshoots by at most 6.8 % at every corner. That factor is 0.84, and stage 1's spiral is 4.32 nH,
with 6.62 % overshoot at ff_cold at worst.
