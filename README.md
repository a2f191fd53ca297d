# seitia

seitia is the receive front end of an automotive time-of-flight LiDAR chip on IHP SG13G2. It turns
the current of a 150 fF photodiode into a differential voltage for the pulse detector that follows
it, from a 1.08 V to 1.32 V supply over -40 C to 105 C, beside the chip's TDC logic.

A main chain of three resistively loaded common-source stages amplifies the photocurrent. Each stage
has a feedback resistor in series with a spiral from its drain back to its input, and the zero of
that feedback extends the bandwidth set by the photodiode. A replica chain with a dummy 150 fF input
gives the reference output, so supply ripple reaches both outputs alike and cancels in their
difference. An offset loop sinks the ambient and offset current at the main input, a beta-multiplier
biases the loop and buffer, and an AC-coupled source-follower pair drives the next stage.

```
            vdd (1.08 to 1.32 V)
  iphoto -+- inp -[ stage 1 ]-d1m-[ stage 2 ]-d2m-[ stage 3 ]-d3m-+- Cc -[ follower ]-- outn
  150 fF  |        L1m              L2m              L3m          |
          +- sink <--------------+                                |
                                 +-[ OTA ]<- low-pass <-- d3m ----+
                                          <- low-pass <-- d3r ----+
  dummy ---- inr -[ stage 1 ]-d1r-[ stage 2 ]-d2r-[ stage 3 ]-d3r-+- Cc -[ follower ]-- outp
  150 fF     +- sink (fixed)      L1r              L2r              L3r
  outp - outn -[ low-pass, OTA ]-> follower gate bias (output servo)
  beta-multiplier bias -- vbn -- follower tails, OTA tails, sinks
```

## Results

Figures from `signoff run signoff/seitia.toml` on commit b087fb6 in a clean clone, on the schematic
netlists (no layout is drawn yet). Worst means the worst corner, or the worst mismatch sample where
the row has samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Differential transimpedance at 100 MHz | at least 55 dBOhm | 48.7 dBOhm | ff_hot | missed, pending |
| -3 dB bandwidth | at least 4 GHz | 4.24 GHz | ss_cold | met |
| Bandwidth ratio, spirals shorted | at least 1.5 | 1.69 | tt | met |
| Peaking | at most 2 dB | 0.28 dB | ff_cold | met |
| Input noise, 1 MHz to 4 GHz | at most 2 uA | 2.48 uA | ff_hot | missed, pending |
| Supply to differential output, 1 MHz to 1 GHz | at most -20 dB | -24.3 dB | ss_cold, sample 1 of 10 | met |
| Power | at most 20 mW | 19.5 mW | tt | met |
| Pulse peak error, 10 and 50 uA, typical | at most 1 dB | 0.02 dB | tt | met |
| Pulse peak time difference, typical | at most 50 ps | 0.41 ps | tt | met |
| Pulse peak error, every corner | at most 1 dB | 0.05 dB | ss_cold | met |
| Pulse peak time difference, every corner | at most 50 ps | 0.78 ps | ss_cold | met |
| Offset loop phase margin | at least 50 deg | 77.4 deg | ff_cold | met |
| Bias start-up ratio | at least 0.95 | 1.00 | every corner | met |
| Model bandwidth against transistors | at most 10 % | none | | not built, pending |
| Output offset after the loop (stretch) | at most 3 mV | 0.87 mV | tt, sample 4 of 20 | met |
| 100 uA pulse against linear (stretch) | at most 1 dB | 0.03 dB | tt | met |

The run ends in SIGNOFF OPEN, because every row that it misses stands in signoff/pending. Only
SIGNOFF PASS is signed off. The rows per corner are in the datasheet below.

## Getting started

You need the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk), ngspice 45 and `signoff`, the
project's sign-off command (`signoff help`), which is installed on the design machines and in CI.
Two commands set everything up and run:

| Command | What it does |
|---|---|
| `make pulse` | Installs the Python packages, runs the pulse testbench at tt and plots the response to doc/plots/pulse_tt.png |
| `make test` | Installs the Python packages and runs the tests (`python3 -m pytest -v tests`) |

Other targets: `make inductors` runs the chain model and writes doc/inductors.md, and `make signoff`
runs the whole sign-off, which takes about a minute on 8 cores. `make sensitivity` moves one factor
at a time away from tt (passives, supply, temperature, transistors) and writes the change in
transimpedance and bandwidth to doc/sensitivity.md. `make crossings` runs each block's shortest
testbench at the three crossings that the locked corners leave out and writes every figure, judged
against its row's limit, to doc/crossings.md. Both generate build/seitia_corners.toml, which includes
signoff/seitia.toml and adds their corners, run `signoff sim` on it one corner at a time, and take
about ten seconds each. Every script takes its corners from signoff/seitia.toml through
seitia/corners.py, which also writes the kit header of a plain deck. `make layout` draws the core
into build/gds/seitia_core.gds, `make layout-png` renders it, `make coupling` extracts it and prints
each signal net's wiring, and `make wiring-fit` fits that wiring per um of device width (section
Layout). CI (.ci/run) runs `make test` and `make layout`, then `signoff run` on every configuration in
signoff/, prints signoff/pending and fails on SIGNOFF FAIL.
Every package that the project imports (numpy, scipy, matplotlib, pytest) is served by PyPI.

## Blocks

Each block is a hand-written subcircuit in circuits/, one a file. The listed cells are the leaf
cells of the sign-off configuration. The top level is included by the testbenches.

| Cell | Listed | Ports | Content |
|---|---|---|---|
| seitia_stage | no | in out fb vdd vss | sg13_lv_nmos common source, rppd load, rsil and rhigh feedback from out to fb |
| seitia_chain | no | in d1 f1 d2 f2 d3 f3 vdd vss | three stages in cascade |
| seitia_bias | no | vbn vdd vss | beta-multiplier with start-up branch, about 20 uA |
| seitia_core | yes | inp inr d1m f1m d2m f2m d3m f3m d1r f1r d2r f2r d3r f3r vbn vdd vss | main chain, replica chain with its 150 fF cap_cmim, bias |
| seitia_spiral | yes | a b sub | lumped pi model of a spiral, parameter l |
| seitia_offset_loop | yes | d3m d3r inp inr outp outn gbp gbn ota sgate sota sgate2 vbn vdd vss | chain-output low-pass, OTA, sinks at inp and inr, output servo |
| seitia_buffer | yes | d3m d3r outp outn gbp gbn vbn vdd vss | cap_cmim coupling, rhigh gate bias, NMOS followers and tails |
| seitia_open | no | inp outp outn ota sgate sota sgate2 vdd vss | core, six spirals, loop and buffer with both loops open |
| seitia | no | inp outp outn vdd vss | seitia_open with both loops closed |

Four things differ from the plan's block table, each for a reason found in simulation:

- The spiral runs from fb to the stage input and the feedback resistor from the drain to fb, so that
  one port shunt of the spiral lands on the low-impedance input (doc/notes/spiral-orientation.md).
- Each feedback resistor is an rsil with an rhigh of about 1.4 times its value in series, which
  cancels the rsil's temperature coefficient (doc/notes/rsil-temperature.md).
- The spiral has a substrate port, so that no hidden global node ties its shunts to ground.
- The offset loop exposes both of its loop breaks (ota to sgate for the offset loop, sota to sgate2
  for the output servo) so that the loop testbench can open either loop without a copy of the netlist.

## Datasheet

### Chain and spirals

| Stage | Device | Load | Feedback (rsil + rhigh) | Spiral |
|---|---|---|---|---|
| 1 | 148.2 um / 0.13 um, 60 fingers | 174 ohm rppd | 132 ohm | 1.59 nH |
| 2 | 87.4 um / 0.13 um, 34 fingers | 199 ohm rppd | 1.32 kohm | 0.39 nH |
| 3 | 43.7 um / 0.13 um, 18 fingers | 422 ohm rppd | 860 ohm | 0.33 nH |

The replica chain is an exact copy of the main chain, with the same spiral values, and its input
carries a 10 um by 10 um cap_cmim (150 fF) in place of the photodiode. Its sink carries the main
sink's standing current through a gate filter equal to the main sink's, so both inputs see the same
supply coupling. The chain model solves each spiral from the exact zero-pole cancellation condition.
At tt stage 1 cancels at 1.37 nH, and its damping rule (0.65) gives 1.12 nH, so stage 1's 1.59 nH
spiral lies above both. Equation 5.4 of the thesis by Ghasemi, chapter 5, gives 5.66 nH for the same
stage. Stages 2 and 3 have no exact value up to 20 nH at their light feedback. doc/inductors.md gives
the derivation, the choice of spiral order, the fitted poles and zeros and the chain model's agreement
with ngspice (0.013 dB up to 10 GHz at tt).

### Headroom and output level

The stages are self-biased, so each drain sits near its own gate-source voltage. The table gives the
drop across each main-chain load and the outputs' common-mode level, from the ac testbench's
operating point at each corner (`signoff sim signoff/seitia.toml ac --corner CORNER`, circuits of
commit b087fb6). At 1.08 V the loads keep 0.38 V to 0.48 V, and the follower tails keep 0.43 V.

| Corner | Load 1 (V) | Load 2 (V) | Load 3 (V) | outp, outn common mode (V) |
|---|---|---|---|---|
| tt | 0.58 | 0.53 | 0.65 | 0.56 |
| ss_cold | 0.41 | 0.38 | 0.48 | 0.43 |
| ss_hot | 0.47 | 0.43 | 0.52 | 0.45 |
| ff_cold | 0.69 | 0.64 | 0.80 | 0.67 |
| ff_hot | 0.75 | 0.70 | 0.83 | 0.70 |

The next stage must accept an input common mode of 0.43 V to 0.70 V. The testbenches load each output
with a PMOS input (6 um / 0.13 um, source at vdd, drain to vss through 1 kohm), which conducts over
that whole range. An NMOS input with its source at vss would be cut off at ss_cold.

### Figures per corner

From the same run as the results table (commit b087fb6, schematic).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Transimpedance (dBOhm) | 51.3 | 52.2 | 49.0 | 51.8 | 48.7 |
| Bandwidth (GHz) | 6.89 | 4.24 | 4.25 | 10.36 | 10.11 |
| Peaking (dB) | 0 | 0 | 0 | 0.28 | 0 |
| Input noise (uA) | 1.92 | 1.55 | 2.31 | 1.75 | 2.48 |
| Supply gain, worst of 10 samples (dB) | -27.7 | -24.3 | -26.1 | -28.8 | -28.2 |
| Pulse peak error (dB) | 0.02 | 0.05 | 0.05 | 0.04 | 0.02 |
| Pulse peak time difference (ps) | 0.41 | 0.78 | 0.63 | 0.20 | 0.15 |
| Offset loop phase margin (deg) | 81.5 | 81.0 | 85.9 | 77.4 | 84.5 |

Power is 19.5 mW at tt. The offset loop's margin is the least over the sink in the dark, with 20 uA
of ambient light and at its ceiling, and over the output servo. The pulse peak time is the centre of
the span in which the output stays within 5 % of its peak, which on a settled 1 ns top is its middle
(doc/notes/pulse-peak-plateau.md).

![Pulse response at tt](doc/plots/pulse_tt.png)

The plots in doc/plots are written by `python3 -m seitia.plots` from signoff run folders (`make pulse`
writes pulse_tt.png).

## Layout

The core (both chains and the bias) is drawn by layout/seitia_core.py, a klayout.db script that
places the kit's SG13_dev PCells and wires them with plain shapes and vias. `make layout` writes
build/gds/seitia_core.gds, which is never committed, and `make layout-png` renders the picture below
with the klayout module of $PYTHON_EXE.

![Layout of seitia_core](doc/plots/seitia_core_layout.png)

The vdd rail runs along the axis, with the tap row and its vss strap beside it. The main chain lies
below the axis and the replica, the same cell mirrored, above it. Each chain runs from stage 1 at the
left to stage 3, and each stage column holds its gain device (two dummy fingers at each end), its
rppd load and its bleed in an n-well of its own. The sources face the tap row. Every device has its
gate edge on one line, so each drain, its load, its bleed and the next stage's gate meet on one short
Metal2 link just inside that line, with the gate straps just outside it. The feedback strings hang
outward from the loads in rsil and rppd segments of at most 12 um, and the pins leave the outer edge
on Metal5 at its minimum width of 0.2 um, through the gaps between string segments. Metal5 vss lines
run on both sides of inp and f1m, and of inr and f1r, 1.5 um from centre to centre, and no other net
is shielded. The bias sits at the end of the axis, and the replica's 10 um by 10 um dummy cap lies
left of its stage 1.

Each transistor of the chain keeps its drain contacts within 0.7 um of the gate edge and its source
contacts beyond 1.3 um, so drain and source Metal1 face each other only across the empty band and
not along the whole finger. The source current then crosses up to 1.5 um of silicided diffusion,
whose resistance the capacitance-only extraction does not carry.

| Port | Layer | Place |
|---|---|---|
| inp, d1m, d2m and inr, d1r, d2r | Metal5 | outer edge, left of stages 1 to 3 |
| f1m to f3m and f1r to f3r | Metal5 | outer edge, at the end of each feedback string |
| d3m, d3r | Metal5 | outer edge, right of stage 3's load |
| vb1, vb2 | Metal3 | on the axis, right of each bleed |
| vbn, vref, vpgo, vpg | Metal2 | bias tracks below the axis |
| vdd | Metal2 | rail on the axis |
| vss | Metal2 | strap over the tap row |

Every position is computed from the size table at the top of the script (STAGES, BIAS_MOS, BIAS_RB,
BIAS_CAPS and DUMMY_CAP). After a size change in circuits/, you edit that table the same way and run
`make layout`. The script stops with the name of every size that differs from circuits/, and `make
test` checks STAGES against seitia_chain.sp as well. The core's netlists hold no cparasitic wire
loads, because signoff's LVS refuses ideal elements in a drawn cell's schematic. The loads on the nets
from the core's pins stay in seitia_open.

signoff/seitia_core.toml judges the core alone at tt, ss_cold and ff_hot. Its one row, from
benches/core.sp, is the main chain's transimpedance from inp to d3m at 100 MHz with the whole front
end around the core. Its planted fault (tests/faults/core_link_via.patch) stops the Metal2 drop from
each drain link 0.6 um short of the next gate, which LVS must catch. `signoff run -j 1
signoff/seitia_core.toml` on commit c37d843 gave:

| Check | Result |
|---|---|
| DRC (kit deck, density and antennas not run) | no violation |
| LVS | match, shorted dummies dropped |
| Extraction | capacitance only |
| Main chain transimpedance, at least 57 dBOhm | 59.64 dBOhm worst, at ff_hot (60.11 at tt) |
| Planted fault link_via | caught by LVS |
| Area | 14,967 um2 (262.6 um by 57.0 um) |

`make coupling` on the same commit gave the wiring of each signal net of the main chain, split by the
net at its other end. Inner means the joints and bodies of the feedback strings and loads. The replica
is the same but for inr, which carries 17.14 fF with the strap to its dummy cap, and d3m does not
couple to inp at all.

| Net | Total (fF) | vss | vdd | Other nets (fF) |
|---|---|---|---|---|
| inp | 13.88 | 11.94 | 0 | d1m 1.95 |
| d1m | 20.65 | 13.02 | 2.38 | inp 1.95, vb1 1.44, d2m 1.17, inner 0.69 |
| d2m | 11.40 | 7.06 | 1.17 | d1m 1.17, vb2 0.80, inner 0.53, d3m 0.49, f2m 0.16 |
| d3m | 3.49 | 2.55 | 0.04 | d2m 0.49, inner 0.39 |
| f1m | 1.63 | 1.48 | 0 | inner 0.14 |
| f2m | 1.03 | 0.70 | 0 | inner 0.17, d2m 0.16 |
| f3m | 0.92 | 0.77 | 0 | inner 0.15 |

`make wiring-fit` (tools/wiring_fit.py, same commit) draws and extracts the core five times, with the
gain devices or the bleeds scaled by 0.75 and 1.25 in whole fingers, and fits the total of inp, d1m,
d2m and d3m as a sum over the widths on each net. Its 20 rows leave at most 0.55 fF unexplained. The
gate term comes mostly from the poly end caps and the gate strap, which the split contacts leave as
they were.

| Term | This layout | First drawing of the core |
|---|---|---|
| Gain device drain | 0.040 fF/um | 0.18 fF/um |
| Bleed drain | 0.028 fF/um | 0.15 fF/um |
| Next stage's gate | 0.074 fF/um | 0.08 fF/um |
| Routing | 2.1 fF a net | 3 fF a net |

signoff/seitia.toml simulates the extracted core in every row. The ac bench gave these figures on
commit c37d843 (`signoff sim signoff/seitia.toml ac --corner CORNER`, with `--schematic` for the
schematic columns):

| Corner | Transimpedance, extracted (dBOhm) | Bandwidth, extracted (GHz) | Transimpedance, schematic (dBOhm) | Bandwidth, schematic (GHz) |
|---|---|---|---|---|
| tt | 58.46 | 4.45 | 58.13 | 5.42 |
| ss_hot | 56.67 | 2.27 | 56.31 | 4.16 |

At ss_hot the response stays between 2.2 dB and 2.9 dB down from 2 GHz to 4 GHz on the schematic,
so a small loss moves the -3 dB point a long way. At ss_hot most of the loss does not come from the
wiring. With every extracted capacitor deleted from the core in a copy of the signoff deck, run by
hand in ngspice, the bandwidth is 4.89 GHz at tt and 2.72 GHz at ss_hot. Magic writes each finger as
a transistor of its own, and the kit's model divides the outer fringe capacitance by ng. In a hand
ngspice run at tt (drain at 0.6 V, gate at 0.55 V), stage 1 as 64 single fingers with pre_layout=0,
as extracted, has 77 fF of gate-drain capacitance, against 65 fF as the schematic's one instance of
64 fingers. The extracted core misses the 4 GHz bandwidth at ss_hot.

## Testbenches

Each testbench is a plain ngspice deck in benches/ that signoff runs at every corner of the
configuration. Figures that need more than a measure are computed by `python3 -m seitia.benchpost`
from the files that the deck writes into its run folder.

| Testbench | Figures | Corners |
|---|---|---|
| ac | zt_dbohm, bw_ghz, peaking_db, and the headroom figures | all |
| extension | bw_ratio, against a copy with each spiral's series branch shorted | tt |
| noise | in_rms_ua, output noise from 1 MHz to 4 GHz over the midband transimpedance | all |
| supply | gain_db, an AC source in series with vdd | all, 10 mismatch samples |
| power | power_mw, from a 2 us transient | tt |
| pulse | peak_error_db, peak_skew_ps, overshoot_pct | all |
| loop | phase_margin_deg, both loops broken at their OTA outputs | all |
| startup | start_ratio, a supply ramp from 0 V against a copy kicked into conduction | all |
| offset | offset_mv with d3_diff_mv, sink_ua and ota_rail_flag | tt, 20 mismatch samples |
| linearity | peak_error_db at 100 uA | tt |
| core (signoff/seitia_core.toml) | zt_main_dbohm, inp to d3m at 100 MHz | tt, ss_cold, ff_hot |

The photodiode is a current source with 150 fF at inp. Pulses are 1 ns wide with 100 ps edges.
Schematics carry junction areas and the kit's cparasitic wire loads, except inside the drawn core,
whose wiring comes from its extraction.

## Open items

signoff/pending lists every row that is missed and every part not built yet, each with its reason.
In short: the transimpedance and the input noise miss their limits at the hot corners
(doc/notes/chain-gain-bandwidth.md), the Verilog-A model and its planted fault are not built, stages 2 and 3 have spirals that the cancellation condition cannot give, and the
transimpedance misses at two of the three crossings outside the locked corners (doc/crossings.md),
which are not mended yet. doc/design_review.rst keeps the design review
table and doc/notes/ a note on each design failure met.
