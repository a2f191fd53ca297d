# Transimpedance and bandwidth over the corners

## What failed

The first whole circuit missed 55 dBOhm at every locked corner (48.7 dBOhm at ff_hot to 52.2 dBOhm at
ss_cold, `signoff run signoff/seitia.toml` on efcc4c0) and spread from 44.8 to 58.0 dBOhm over the
three crossings. Its input noise reached 2.48 uA at ff_hot.

## Cause

Three things moved the gain, one after the other.

- The stages were self-biased through their loads, so their gain was (gm/ID) times the headroom
  VDD - VGS, which spans 0.34 V (ss_cold) to 0.83 V (ff_hot at 1.32 V).
- The feedback resistor was rsil with rhigh, about 20 % of process spread, while the loads were rppd.
- The sensitivity runs (doc/sensitivity.md, first table) gave -3.4 dB for fast passives, -2.5 dB
  for 1.08 V and -1.9 dB for 105 C against tt.

Two limits of the technique then bound what any sizing could reach.

- With the spiral model's Cs scaling with l, a stage's feedback zero is real only while
  R - 1/Gm <= sqrt(L / Cs) / 2, about 194 ohm (spiral-real-zero.md). Three stages that all meet that
  bound load one another, and the chain loses its gain.
- The drawn core is extracted one finger at a time. The kit's model gives a single finger about
  0.2 fF/um more gate fringe on each side than it gives the same width in one many-finger instance
  (cfrw is divided by ng), so the extracted stages carry about 30 % more gate capacitance than the
  schematic. With the first layout's wiring this cost 40 % of the bandwidth at ss_hot.

## Attempts

1. Chain sized by the first chain search on the whole front end at all five corners (commit b087fb6).
   48.7 dBOhm at its worst corner, 4.24 GHz, schematic.
2. Redesign for gain at every corner (commit 0e36c09): feedback resistors of 15 % rsil and 85 % rppd,
   a constant-gm bias built from a copy of the stage device at its own density against an rppd
   (seitia_bias), PMOS bleeds at d1 and d2 held by two servos at that density (seitia_servo),
   stage 1's spiral from the exact cancellation condition, and the sizes from
   `python3 tools/chain_search.py` over the configuration's corners. Before sizing, the same search
   with every spiral derived (`--derive all`) reached at best 41 dBOhm at its worst corner, with
   2.6 uA of noise, so stages 2 and 3 run at light feedback with the smallest spirals. On the
   schematic every binding row was met at the five locked corners and the two crossings added as
   corners: 56.3 dBOhm at worst (ff_hot_1v08), 4.31 GHz (ss_hot), 1.59 uA, -21.0 dB, 19.2 mW
   (`signoff run signoff/seitia.toml` on 0e36c09). The first drawn core then cut the bandwidth to
   2.27 GHz at ss_hot.
3. Sizing with the drawn core's wiring and the extraction's finger capacitance estimated in the search
   (`--layout`, fitted on the second layout's extraction by `make wiring-fit` and on a finger-by-finger
   comparison of the kit's model), servo OTAs kept out of triode, and PMOS followers tried in the
   buffer to recover its loss. The followers raised the midband by 0.8 to 1.0 dB but their n-wells
   on the outputs gave the bandwidth back (pmos-follower.md), so the NMOS followers stay. With the
   estimates the search traded, at ss_hot, 55 dBOhm at 2.5 GHz, 50.8 dBOhm at 3.3 GHz and 45 dBOhm at
   4.2 GHz, where the noise then rose to 2.4 uA. The sizing was chosen at the 55.6 dBOhm floor
   (`--floor 55.6`) and drawn again. `signoff run signoff/seitia.toml` on commit fd37bcd, with the
   core extracted, gave 55.1 dBOhm at worst (ff_hot_1v08), 1.72 uA, -29.0 dB and 19.3 mW, and a
   bandwidth of 3.11 GHz at ss_hot, 3.69 GHz at ss_cold and 4.80 GHz at tt. With the damping rule
   then judged on the whole front end (damping-rule.md), stage 1's spiral went from 3.55 nH to its
   exact 3.91 nH, and the same command on commit 1f7b9ee gave 55.2 dBOhm at worst (ff_hot_1v08),
   1.73 uA, and 3.59 GHz at ss_hot, 4.30 GHz at ss_cold and 5.09 GHz at tt. The figures per corner
   are in the README.

4. Stage 1's spiral derived on the chain as the front end loads it. The three attempts above kept
   stage 1's spiral at the value that the chain model derived from seitia_chain.sp alone, which no
   longer held the wire loads that seitia_open puts on the chain's nets nor the drawn core's own
   capacitance (spiral-derivation-loads.md). With both in the chain model the exact value at tt is
   5.14 nH, and the damping rule, now bounding the damped spiral by the 5 nH limit, lowers it by a
   factor of 0.84 to 4.32 nH, with the whole front end's step at 6.62 % overshoot at worst (ff_cold).
   `signoff run signoff/seitia.toml` on commit 5c7ce41, core extracted, gave 4.14 GHz at ss_hot,
   4.65 GHz at ss_cold and 5.20 GHz at tt, with 55.2 dBOhm at worst (ff_hot_1v08), 1.35 dB of peaking
   (ff_cold), 1.75 uA and every other row met.

## Met

Attempt 4 meets the bandwidth row at every corner, with 3.5 % of margin at ss_hot. The analysis
above still holds for the sizing: the chain's gain-bandwidth at ss_hot is close to its limit once the
extracted devices carry their gate fringe, and the spiral now takes the damping budget that the
pulse rows leave at ff_cold.

## Margin over mismatch

Over 20 fixed-seed samples at every corner, the bias cure (mismatch-spread.md) and the 4.5 nH spiral
(damping-rule.md) meet the bandwidth and peaking rows on every sample. The transimpedance row over
mismatch still misses on 2 of 140 samples, both at ff_hot_1v08, where the nominal device has 0.29 dB
of margin and the samples a sigma of 0.30 dB. Three attempts were made on it.

1. The bias copy four times wider (commit 0701d66). `signoff run signoff/seitia.toml`, core
   extracted, gave 54.67 dBOhm at worst (ff_hot_1v08, sample 4) against 54.16 dBOhm on commit 50ebefe,
   with a sigma of 0.30 dB against 0.61 dB there.
2. The bias copy eight times wider than the first sizing (XM1 40 um, XM2 160 um, XRB halved, XCc
   56 um square), tried in a copy of the project on the schematic, because the bias is part of the
   drawn core. The copy was not kept. `signoff sim signoff/seitia.toml ac --corner ff_hot_1v08 --samples 20 --schematic`
   gave a sigma of 0.39 dB against 0.449 dB for commit 0701d66 on the same command, and 54.02 dBOhm at
   worst against 53.75 dBOhm. The power bench at tt on the schematic gave 20.21 mW against 19.51 mW,
   over the 20 mW limit.
3. The chain resized for nominal margin at ff_hot_1v08 without losing bandwidth:
   `python3 tools/chain_search.py tools/chain_sizing.json 30 build/modes/search_zt.json --layout
   --bandwidth 3.65 --workers 2 --seed 3` on commit 3d68323. With the drawn core estimated, the
   search gives today's sizing 54.84 dBOhm at ff_hot_1v08 and 3.64 GHz at ss_hot, where the extracted
   core gives 55.29 dBOhm and 4.31 GHz, so its bandwidth floor was set at 3.65 GHz. Over 360
   candidates it found no sizing that raised the least transimpedance without giving bandwidth back.
   Its best scores traded 55.16 dBOhm for 3.29 GHz and 54.86 dBOhm for 3.37 GHz.

The row stood in signoff/pending with that figure until the bias reference became half rhigh and
stage 2's load and feedback rose (transimpedance-fast-passives-hot.md). In `signoff run
signoff/seitia.toml` on commit 36033f3 the nominal transimpedance at ff_hot_1v08 is 57.39 dBOhm, and
over 160 samples at eight corners the least is 55.31 dBOhm (ss_cold_bcs).

## Margin for the modes

The low-gain and power-down switches will put capacitance on the chain's nodes. Their budget,
estimated from the switch sizes that the plan's findings 16 to 18 call for (seitia/core_loads.py),
is 100 fF on each d1 and d2, 50 fF on each d3, none on the inputs and 35 fF on each output for one
sleeping channel. Each figure is for one chain, and the replica carries the same.

With that budget on today's circuit, `python3 tools/mode_budget.py --corner ss_hot,ff_hot_1v08
--samples 0` on commit 3d68323 (core extracted) gives 2.09 GHz at ss_hot and 4.79 GHz at
ff_hot_1v08, against 4.31 GHz and 5.59 GHz without it. A twentieth of the budget (`--scale 0.05`,
6.25 fF on the chain nodes and 1.75 fF on each output) costs 0.10 GHz at ss_hot.

The search for a chain that carries the budget, `python3 tools/chain_search.py
tools/chain_sizing.json 15 build/modes/search_modes.json --layout --modes --bandwidth 4.4
--workers 3 --seed 1`, and a longer one with a wider step (30 generations, `--step 0.2 --seed 2`),
found at best 53.33 dBOhm with 2.48 GHz and 49.59 dBOhm with 2.81 GHz on the search's estimate,
against 54.83 dBOhm and 2.00 GHz for today's sizing with the budget. No sizing within the search's
current limit (16.4 mA at tt) comes near 4.4 GHz at ss_hot with the budget present, so the resize is
out of reach with today's topology.

In the plan's terms, the modes could take no capacitance on the chain of commit 0701d66, whose least
sample at ss_hot had 0.011 GHz of margin (0.091 GHz on commit 36033f3). With 20 fF on one node of each chain at a time (`python3
tools/mode_budget.py --corner ss_hot --samples 0 --budget d3=20` and so on, on the circuits of
commit 0701d66, core extracted), the nominal bandwidth at ss_hot falls from 4.311 GHz by 0.131 GHz
(input), 0.023 GHz (d1), 0.143 GHz (d2), 0.419 GHz (d3) and 0.148 GHz (each output). The margin
therefore holds about 0.5 fF on d3, 1.5 to 1.7 fF on the input, d2 or the outputs, or about 10 fF on
d1. The budget stands in signoff/pending under mode_budget until a topology leaves room for the
switches.
