# Output servo driven from the OTA's own mirror

## What failed

As first drawn, the servo drove gbn from the diode of its OTA's own mirror. Analysis of that netlist,
before any simulation, showed a fast path from outp to gbn with a gain above one, which would turn the
servo into positive feedback.

## Fix

The gbn driver has its own copy of the mirror. The loop bench now breaks the servo as well as the
offset loop, and the servo shows 78 to 86 degrees of margin at every corner.
