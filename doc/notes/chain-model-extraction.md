# Chain model operating-point extraction

## What failed

1. The PSP gate-drain capacitance looked 3.4 fF short of an AC measurement of the same device.
2. The input capacitance Ci of stages 2 and 3 came out negative.
3. Vector fitting stalled on small responses.

## Cause and fix

1. The gate resistance (about 0.8 ohm) adds gm rg Cgg to the measured admittance. The model carries a
   series gate node, after which stage model and AC probe agree within 0.001 %.
2. Ci was taken from the previous stage's closed-loop output admittance, which looks inductive at
   midband. Ci is now the sum of the capacitors on the node.
3. The least-squares step dropped badly scaled columns. The response and the columns are normalised.
