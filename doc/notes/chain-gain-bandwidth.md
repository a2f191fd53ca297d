# Transimpedance and noise short at the hot corners

## What failed

The first whole circuit misses two binding rows on the schematic (`signoff run signoff/seitia.toml`,
first landing): the differential transimpedance is 48.7 dBOhm at ff_hot against 55 dBOhm, and the
input noise is 2.48 uA at ff_hot against 2 uA. Bandwidth, peaking, pulses and power are met.

## Cause

The chain's gain-bandwidth product is short by about a factor of two at its slowest corners.

- The stages are self-biased through their resistor loads, so their current follows the supply and
  the threshold. The chain draws 10.6 mA at ss_cold and 23.1 mA at ff_hot for 16.2 mA at tt. The slow
  corners set the bandwidth and the hot corners the gain.
- The power row leaves about 8 mA for each chain at tt, because the replica chain draws as much as the
  main chain.
- Above 1.6 GHz each spiral port is a resistor of 1 kOhm times 3 nH over l to ground, and the plan's
  10 fF of wire on every net that crosses the core costs 0.5 GHz at ss_hot.
- Equation 5.4 limits the feedback resistance of a stage to a few hundred ohms for a spiral of 5 nH
  or less. The search therefore lets stages 2 and 3 run with light feedback and small spirals.
- The noise follows the 132 ohm stage-1 feedback, which holds the bandwidth, and both chains add to it.

## Attempts

1. Chain sized by `tools/chain_search.py` on the whole front end at all five corners, with at least
   4.25 GHz, at most 0.3 dB of peaking, a bandwidth ratio of at least 1.55 and at most 16.2 mA at tt.
   The best sizing (tools/chain_sizing.json) gives 48.7 dBOhm at its worst corner. Lowering the
   bandwidth floor to the limit would buy less than 1 dB.

## Open

Transimpedance and noise stay on the pending list. Two more recorded attempts are needed before either
can stand as out of reach. Candidates are a bias that holds each stage's current over the corners and
a lower-capacitance load on d1 and d2.
