# Planted start-up fault that did not fail

## What failed

The first planted fault for the bias_startup row tied the gate of the start-up sense device XS2 to
vbp. With it, the ramped copy still started at four of the five corners, so the fault would have been
caught only at ss_cold.

## Cause

With K = 4 the zero-current state of the beta-multiplier is unstable once leakage puts the pair in weak
inversion. A disabled start-up branch leaves the reference to start by itself except at cold corners.

## Fix

The fault moves the drain of the start-up pull-down XS3 from the gates it should pull (vbp in the first
bias, vpg in the constant-gm cell) to vbn, which holds vbn at vss in the zero-current state. On the
constant-gm cell, start_ratio falls far below 0.95 at six of the seven corners of the configuration and
reads 1 at ff_hot, where leakage starts the cell during the ramp.
