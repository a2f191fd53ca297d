# Kicking the reference copy with an initial condition

## What failed

In the startup bench the second copy of the bias was first kicked with `.ic` on vbn and vbp. It did not
start.

## Cause

The decoupling cap_cmim on vbn has an inner node behind its 55 mOhm series resistor, which `.ic` on vbn
does not set, so vbn returned to 0 V within nanoseconds and vbp recovered with it.

## Fix

The copy is kicked by a 1 mA current pulse into vbn for 1 us during the run. The source is open outside
the pulse.
