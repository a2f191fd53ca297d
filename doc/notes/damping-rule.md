# Damping rule judged on the pair

## What failed

The damping rule of the plan lowers each spiral below its exact value until the remaining complex
pair has a damping ratio of at least 0.65 at tt. On the chain with bleeds it cut stage 1's spiral to
0.63 of its exact value and the chain's bandwidth at tt from 5.1 GHz to 3.7 GHz in the chain model,
while the response at the exact value did not peak at all.

## Cause

The rule assumes the pair that exact cancellation leaves in the thesis's single stage, which peaks
by about 3 dB. In the chain the feedback zero sits beside the remaining pair and flattens it, so the
pair's own damping no longer predicts peaking or overshoot.

## Fix

The factor is now lowered, in steps of 0.01, until the chain model's step response at tt overshoots
by at most 6.8 %, which is the overshoot of a lone pair with a damping ratio of 0.65. The pair's
damping is still printed beside each stage. Note that this departs from the plan's wording. The pulse
rows at every corner hold the response to its purpose.

## Second failure: the chain model rings more than the circuit

With the step judged on the chain model, the rule cut stage 1's spiral to 0.91 of its exact value
(3.55 nH against 3.91 nH at tt). On the whole front end with the extracted core, that spiral left the
pulse top with a first crest equal to its settled top within 0.1 % at ss_cold_bcs, and the peak-time
row missed there (pulse-top-notch.md). The whole front end's step overshot by 1.14 % at worst
(ff_cold, `signoff run signoff/seitia.toml` on fd37bcd), far inside the 6.8 % that the chain model
reached.

## Cause

The chain model holds the chain alone with 40 fF at its output. It has neither the buffer, the offset
loop and the wire loads around the chain nor the extracted core's wiring and per-finger gate fringe,
so its pair is less damped than the circuit's.

## Fix

The rule now judges the whole front end: `make inductors` runs the pulse testbench with signoff at
every corner of signoff/seitia.toml on a copy of the project with the trial spirals, and lowers the
factor only while the largest overshoot_pct exceeds 6.8 %. The chain model's own step is printed
beside it. The chain search still judges the chain model's step, as an estimate while it sizes.
