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
