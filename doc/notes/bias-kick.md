# Kicking the reference copy

## What failed

In the startup bench the second copy of the bias was first kicked with `.ic` on vbn and vbp. It did not
start. With the constant-gm cell a current pulse into vbn no longer starts it either, because vbn only
feeds the cell's OTA and leaves the two branches of the cell at zero.

## Cause

The decoupling cap_cmim on vbn has an inner node behind its 55 mOhm series resistor, which `.ic` on vbn
does not set. In the constant-gm cell the current is set by the PMOS sources, whose gates (vpg) the
OTA drives, and an OTA whose inputs both sit at 0 V does not move them.

## Fix

The copy is kicked by a 1 mA current pulse drawn out of vpg for 1 us during the run, which turns the
sources on whatever the OTA does. The source is open outside the pulse.
