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

## Second failure: the whole front end starts without XS3

When the startup testbench was changed to ramp the whole front end from 0 V (commit c013af7), the fault
above stopped failing the bias_startup row: start_ratio read 1 at tt, ss_cold, ss_hot and ff_cold, the four
corners run with XS3 moved. Which path starts the cell in the whole front end was not traced; the bias cell's vpg and vbn
now reach the servos' and the offset loop's devices, whose gate capacitance and leakage ride the ramp. The
start-up branch stays in the design, because nothing shows the cell starts alone at every corner, but no
patch to it that the whole-front-end bench fails was found.

## Fix

The planted case moved to the servos, which are not in the drawn core, so a patch to their schematic
reaches the simulation. The first choice swapped the inputs of the stage 1 servo's OTA. The loop
testbench caught it (that servo's loop gain at 1 Hz read -31 dB at tt against +20 dB healthy, so no
margin was printed), but the latched servo made the operating point of the faulted copy take 20 minutes
at ss_hot and longer at ss_cold_bcs, against half a minute healthy. The planted case is now
tests/faults/servo_hold_cap_small.patch, which draws the stage 1 servo's hold cap XCb1 3 um on a side
instead of 36 um. The operating point does not move, and at tt the servo's crossing rises from 67 kHz to
2.7 MHz and its phase margin falls to 17 degrees, below the offset_loop_phase_margin row's 50 degrees.
The bias_startup row now has no planted case; that gap is written in the README's list of checks.
