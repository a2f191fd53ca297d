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
