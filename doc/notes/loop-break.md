# Loop testbench break that closed at low frequency

## What failed

The loop testbench broke each loop with a 1e9 H inductor from the OTA output to the gate that it
drives. Beside the OTA outputs, whose own impedance reaches gigaohms, that inductor's reactance fell
below the node's impedance under a few hundred hertz. So the break closed again there, the loop gain
read at 1 Hz was no longer the open loop's, and the unwrapped phase slipped by whole turns. The run
that showed the slip was not kept, so its margins are not quoted here.

## Cause

A break inductor holds the loop open only where its reactance, 2 pi f L, stands well above the
impedance of the node it leaves. The stage servo and offset loop OTAs have high-impedance outputs,
and at 1e9 H that condition fails at the low end of the sweep.

## Fix

Commit c013af7 raised every break inductor to 1e12 H, which holds the break open from 1 Hz up at
every OTA output. The 1 F cap from the gate to the test source stays. In
`signoff run signoff/seitia.toml` on commit 1f7b9ee, the loop row reads 57.0 degrees at worst
(ff_cold), with every margin read across the 1e12 H break. Commit c279216 also made the row fail
when an active stage servo reads less than unity loop gain at 1 Hz, because such a servo has no
crossing at which to read a margin.
