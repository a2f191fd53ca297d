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

The factor is now lowered, in steps of 0.01 (0.005 since the third change below), until the chain model's step response at tt overshoots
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

## Third change: the limit rises to 8 %

The 6.8 % limit cut stage 1's spiral to 0.84 of its exact 5.14 nH, and the bandwidth row over mismatch
then missed at ss_hot. After the bias cure (mismatch-spread.md) the 20 samples at ss_hot spanned
3.89 to 4.20 GHz with the extracted core and a 4.32 nH spiral. The spiral was then swept with
`signoff sim signoff/seitia.toml ac pulse --samples 20`, core extracted, in copies of the project on
the circuits of commit 0701d66 with only the spiral changed. Those copies were not kept. The 4.5 nH
row is confirmed by `signoff run signoff/seitia.toml` on commit fc307ef, and its overshoot by
`make inductors` on the same circuits.

| Stage 1 spiral | Least bandwidth, ss_hot | Most peaking, ff_cold | Step overshoot, ff_cold |
|---|---|---|---|
| 4.32 nH | 3.89 GHz | not run | 6.6 % (`make inductors` on 3146cba) |
| 4.5 nH | 4.011 GHz | 1.776 dB | 7.91 % |
| 4.6 nH | 4.11 GHz | 1.98 dB | not run |
| 4.9 nH | not run | 2.57 dB | not run |

At 4.5 nH the pulse amplitude error in the fc307ef run is 0.61 dB at ff_cold and 0.75 dB at
ss_cold_bcs against the 1 dB row. The limit is therefore 8 %, which admits a factor of 0.875
(4.5 nH), and 4.6 nH is left out because its peaking keeps no margin over mismatch. `signoff run signoff/seitia.toml` on commit
0701d66 met the bandwidth (4.011 GHz least over 140 samples) and peaking (1.776 dB) rows over
mismatch with it.

In `make inductors` on the circuits of commit 0701d66, a factor of 0.88 (4.52 nH) overshot by more than
8 % and the rule in steps of 0.01 derived 0.87 (4.47 nH), below the 4.5 nH that the sweep had met the
rows with. The factor now falls in steps of 0.005, which reaches 0.875.
`make inductors` on the circuits of commit fc307ef derives 0.875 (4.50 nH), with the step at 7.91 %
of overshoot at worst (ff_cold).

For the bias reference, bleeds and stage 2 and 3 feedback of row 22 of the design review, `make
inductors` on the circuits of commit 56dda76 derives 0.83 of an exact 5.35 nH (4.44 nH), with the
step at 7.88 % of overshoot at worst (ss_cold_bcs).
