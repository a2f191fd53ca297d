# Shared tail gate following outn

## What failed

The two follower tails share one gate. Only the main chain carries signal, so the shared gate followed
outn through the tails' gate-drain capacitance and cost 0.3 dB at 10 GHz.

## Fix

A 0.6 pF cap_cmim holds the tail gate.
