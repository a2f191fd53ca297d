# seitia

seitia is the receive front end of an automotive time-of-flight LiDAR chip on IHP SG13G2. It turns
the current of a 150 fF photodiode into a differential voltage for the pulse detector that follows
it, from a 1.08 V to 1.32 V supply over -40 C to 105 C, beside the chip's TDC logic.

A main chain of three resistively loaded common-source stages amplifies the photocurrent. Each stage
has a feedback resistor in series with a spiral from its drain back to its input, and stage 1's
spiral cancels the pole that the photodiode sets. A replica chain with a dummy 150 fF input gives the
reference output, so supply ripple reaches both outputs alike and cancels in their difference. A
constant-gm bias cell, built from a copy of the stage device against an rppd like the loads, sets
the density at which every stage device runs. Two servos hold the drains of stages 1 and 2 at that
density through PMOS bleeds, so the gain rests on ratios of like resistors and not on the supply. An
offset loop sinks the ambient and offset current at the main input, and an AC-coupled
source-follower pair, with its own output servo, drives the next stage.

```
            vdd (1.08 to 1.32 V)        bleed            bleed
  iphoto -+- inp -[ stage 1 ]-d1m---+--[ stage 2 ]-d2m--+--[ stage 3 ]-d3m-+- Cc -[ follower ]-- outn
  150 fF  |        L1m              |   L2m             |   L3m            |
          +- sink <--------------+  +-- vb1             +-- vb2            |
                                 +-[ OTA ]<- low-pass <-- d3m -------------+
                                          <- low-pass <-- d3r -------------+
  dummy ---- inr -[ stage 1 ]-d1r---+--[ stage 2 ]-d2r--+--[ stage 3 ]-d3r-+- Cc -[ follower ]-- outp
  150 fF     +- sink (fixed)        |                   |
  stage servos: (d1m + d1r) / 2 against vref -> vb1, (d2m + d2r) / 2 against vref -> vb2
  constant-gm bias: stage-device copy against rppd -> vref (servo reference), vbn (tails, sinks)
  outp - outn -[ low-pass, OTA ]-> follower gate bias (output servo)
```

## Results

Figures from `signoff run signoff/seitia.toml` on commit 1f7b9ee. Every row simulates the core (both
chains and the bias) extracted from its drawn layout, with capacitance only, and the spirals, the
offset loop, the buffer and the servos from their schematic netlists. The rows are judged at the
five locked corners and at the two crossings that the configuration adds as corners (ff_hot_1v08 and
ss_cold_bcs). Worst means the worst corner, or the worst mismatch sample where the row has samples.

| Row | Limit | Worst | Where | Netlists | Status |
|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | at least 55 dBOhm | 55.19 dBOhm | ff_hot_1v08 | core extracted | met |
| -3 dB bandwidth | at least 4 GHz | 3.59 GHz | ss_hot | core extracted | missed, pending |
| Bandwidth ratio, spirals shorted | at least 1.5 | 2.33 | tt | core extracted | met |
| Peaking | at most 2 dB | 0.47 dB | ff_cold | core extracted | met |
| Input noise, 1 MHz to 4 GHz | at most 2 uA | 1.73 uA | ff_hot_1v08 | core extracted | met |
| Supply to differential output, 1 MHz to 1 GHz | at most -20 dB | -29.02 dB | ss_cold, sample 2 of 10 | core extracted | met |
| Power | at most 20 mW | 19.32 mW | tt | core extracted | met |
| Pulse peak error, 10 and 50 uA, typical | at most 1 dB | 0.19 dB | tt | core extracted | met |
| Pulse peak time difference, typical | at most 50 ps | 0.18 ps | tt | core extracted | met |
| Pulse peak error, every corner | at most 1 dB | 0.39 dB | ss_cold_bcs | core extracted | met |
| Pulse peak time difference, every corner | at most 50 ps | 1.05 ps | ss_cold_bcs | core extracted | met |
| Offset loop phase margin | at least 50 deg | 57.0 deg | ff_cold | core extracted | met |
| Bias start-up ratio | at least 0.95 | 1.00 | every corner | core extracted | met |
| Model bandwidth against transistors | at most 10 % | none | | | not built, pending |
| Output offset after the loop (stretch) | at most 3 mV | 1.11 mV | tt, sample 19 of 20 | core extracted | met |
| 100 uA pulse against linear (stretch) | at most 1 dB | 0.34 dB | tt | core extracted | met |

That run ended in SIGNOFF FAIL only because signoff/pending still listed the pulse timing row, which
the run met; the row was removed in the next commit. Only SIGNOFF PASS is signed off.

On the schematic, with no extraction, the same circuit gives 6.06 GHz at tt, 5.52 GHz at ss_cold
and 5.22 GHz at ss_hot (`signoff sim signoff/seitia.toml ac --corner CORNER --schematic` on commit
1f7b9ee), so the schematic meets the bandwidth row at the three corners run, which include the two
slowest. The loss at ss_hot comes mostly from the extraction's per-finger gate fringe (see Layout),
and the miss stands after three recorded attempts (doc/notes/chain-gain-bandwidth.md). The pulse
timing row missed at ss_cold_bcs while stage 1's spiral sat below its exact value, where the first
crest of the pulse top equalled its settled top (doc/notes/pulse-top-notch.md).

`signoff run signoff/seitia_core.toml`, which judges the drawn core alone, ends in SIGNOFF PASS on
the same commit (section Layout).

The third crossing, ff_cold_wcs (fast transistors, 1.32 V, -40 C, slow passives), is not a corner
of the configuration. There the ac, startup and loop testbenches meet every row that they print:
62.05 dBOhm, 4.60 GHz, no peaking, a start-up ratio of 1 and 60.7 degrees (`make crossings` on
commit eca0f53, doc/crossings.md). The noise, supply and pulse testbenches were not run there.

## Getting started

You need the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk), ngspice 45, KLayout with its Python
module in $PYTHON_EXE, and `signoff`, the project's sign-off command (`signoff help`), which is
installed on the design machines and in CI. Two commands set everything up and run:

| Command | What it does |
|---|---|
| `make pulse` | Installs the Python packages, draws the core, runs the pulse testbench at tt and plots the response to doc/plots/pulse_tt.png |
| `make test` | Installs the Python packages and runs the tests (`python3 -m pytest -v tests`) |

`make signoff` draws the core and runs the whole sign-off, which takes about four minutes on
8 cores. `make layout` draws the core into build/gds/seitia_core.gds, and every configuration
simulates that drawing, so run it again after any change to layout/ or to the core's netlists. Every
package that the project imports (numpy, scipy, matplotlib, pytest) is served by PyPI.

Other targets write the committed reports:

| Target | Writes | What it runs |
|---|---|---|
| `make inductors` | doc/inductors.md | the chain model at every corner: spiral derivation, spiral order, fitted poles and zeros, largest transimpedance with every spiral derived |
| `make sensitivity` | doc/sensitivity.md | the ac testbench at tt with one factor moved at a time (passives, each resistor family, supply, temperature, transistors) |
| `make crossings` | doc/crossings.md | each block's shortest testbench at the three crossings that the locked corners leave out |
| `make layout-png` | doc/plots/seitia_core_layout.png | the drawn core, rendered with the klayout module |
| `make coupling` | (prints) | the core's extraction, each signal net's wiring split by partner, and coupling_d3m_inp_ff |
| `make wiring-fit` | build/wiring_fit/report.txt | five drawings of the core with scaled devices, and a fit of the wiring per um of width |

The sensitivity and crossing runs use build/seitia_corners.toml, which includes signoff/seitia.toml
and adds their corners, and run `signoff sim` one corner at a time. Every script takes its corners
from signoff/seitia.toml through seitia/corners.py, which also writes the kit header of a plain
deck. doc/sensitivity-first-circuit.md keeps the sensitivity page of the first circuit (commit
e4896e4), against which the redesign was made.

CI (.ci/run) runs `make test` and `make layout`, then `signoff run` on every configuration in
signoff/, prints signoff/pending and fails on SIGNOFF FAIL or ERROR. signoff prints the two stretch
rows as "met on the schematic", yet their runs simulate the extracted core like every other row;
that wording stands in signoff/pending as a tool row, and .ci/run checks each of those runs' cells
for the extracted core instead. On a clean clone of commit 56ff785, .ci/run passed in 235 s:
SIGNOFF OPEN for seitia (the bandwidth row and the unbuilt model row, both pending) and SIGNOFF PASS
for seitia_core.

## Blocks

Each block is a hand-written subcircuit in circuits/, one a file. The listed cells are the leaf
cells of signoff/seitia.toml. The top level is included by the testbenches.

| Cell | Listed | Ports | Content |
|---|---|---|---|
| seitia_stage | no | in out fb vdd vss | sg13_lv_nmos common source, rppd load, rsil and rppd feedback from out to fb |
| seitia_chain | no | in d1 f1 d2 f2 d3 f3 vb1 vb2 vdd vss | three stages in cascade, PMOS bleeds at d1 and d2 |
| seitia_bias | no | vbn vref vpgo vpg vdd vss | constant-gm cell with its OTA and start-up branch, vbn mirror |
| seitia_core | yes, drawn | inp inr d1m f1m d2m f2m d3m f3m d1r f1r d2r f2r d3r f3r vb1 vb2 vbn vref vpgo vpg vdd vss | main chain, replica chain with its 150 fF cap_cmim, bias |
| seitia_spiral | yes | a b sub | lumped pi model of a spiral, parameter l |
| seitia_offset_loop | yes | d3m d3r inp inr outp outn gbp gbn ota sgate sota sgate2 vbn vdd vss | chain-output low-pass, OTA, sinks at inp and inr, output servo |
| seitia_buffer | yes | d3m d3r outp outn gbp gbn vbn vdd vss | cap_cmim coupling, rhigh gate bias, NMOS followers and tails |
| seitia_servo | yes | d1m d1r d2m d2r vb1 vb2 vref vbn vdd vss | two stage servos, each averaging a drain pair against vref |
| seitia_open | no | inp outp outn ota sgate sota sgate2 vbo1 vbo2 vb1 vb2 vpgo vpg vdd vss | core, six spirals, loop, buffer, servos and the wire loads of the core's nets, with every loop open |
| seitia | no | inp outp outn vdd vss | seitia_open with every loop closed |

These differ from the plan's block table, each for a reason found in simulation:

- The spiral runs from fb to the stage input and the feedback resistor from the drain to fb, so that
  one port shunt of the spiral lands on the low-impedance input (doc/notes/spiral-orientation.md).
  The chain model compares both orders for every stage and keeps this one.
- Each feedback resistor is 15 % rsil and 85 % rppd, the loads' family, so that the chain's
  resistor ratios cancel their corners. The rsil piece is what the technique asks for.
- The spiral has a substrate port, so that no hidden global node ties its shunts to ground.
- seitia_open exposes every loop's break (ota to sgate for the offset loop, sota to sgate2 for the
  output servo, vbo1 and vbo2 to vb1 and vb2 for the stage servos, vpgo to vpg for the bias) so that
  the loop testbench can open any loop without a copy of the netlist.
- The 10 fF wire loads of the nets that leave the core sit in seitia_open, because the core's
  extraction replaces its own wiring and would drop them.

## Datasheet

### Chain and spirals

| Stage | Gain device | Load | Feedback (rsil + rppd) | Spiral | Bleed (sg13_lv_pmos) |
|---|---|---|---|---|---|
| 1 | 193.32 um / 0.13 um, 78 fingers | 348 ohm rppd | 152 ohm | 3.91 nH | 137.5 um / 0.13 um, 28 fingers |
| 2 | 120.29 um / 0.13 um, 48 fingers | 238 ohm rppd | 827 ohm | 0.30 nH | 53 um / 0.13 um, 10 fingers |
| 3 | 46.79 um / 0.13 um, 18 fingers | 378 ohm rppd | 2.42 kohm | 0.30 nH | none |

The sizes come from tools/chain_search.py (tools/chain_sizing.json), which simulates the whole front
end at every corner of the configuration with the drawn core's wiring and per-finger capacitance
estimated. Stage 1 carries most of the transimpedance through its feedback, and stages 2 and 3 run
with light feedback as gain stages.

Stage 1's spiral is derived from the chain model (`make inductors`, doc/inductors.md). The exact
value is the l at which the stage's left-half-plane feedback zero meets the lowest real pole that it
reaches, with the spiral's own Cox, Rsi, Csi, Cs and Rs set at every l: 3.91 nH at tt, meeting the
pole at 4.91 GHz. Equation 5.4 of Ghasemi, "Analysis and Design of Wideband CMOS Transimpedance
Amplifiers Using Inductive Feedback", chapter 5, gives 8.95 nH for the same stage and is printed
beside it as a first estimate. The damping rule then lowers the exact value by the largest factor in
0.01 steps at which the whole front end's step overshoots by at most 6.8 %, the overshoot of a lone
pair with a damping of 0.65, at every corner of the configuration. `make inductors` runs the pulse
testbench with signoff on a copy of the project for that. At the exact value the step overshoots by
3.56 % at worst (ff_cold), so the factor is 1 and the spiral is 3.91 nH. The chain model's own step
overshoots by 9.8 % with the same spiral, because it holds neither the buffer and loops around the
chain nor the extracted core's capacitance (doc/notes/damping-rule.md). Stages 2 and 3
feed back through more than 194 ohm plus 1/Gm, where the feedback zero of a spiral with the model's
Cs is a complex pair that meets no real pole, so they have no derived value and keep 0.30 nH, the
smallest spiral that the search takes. Every spiral is at most 5 nH, and the chain model agrees with
ngspice within 0.01 dB up to 10 GHz at every corner.

The replica chain is an exact copy of the main chain, with the same spirals and bleeds, and its input
carries a 10 um by 10 um cap_cmim (150 fF) in place of the photodiode. Its sink carries the main
sink's standing current through a gate filter equal to the main sink's, so both inputs see the same
supply coupling. The stage servos average each main drain with its replica, so both bleeds of a
stage share one gate.

### Bias and servos

The bias cell runs a copy of the stage device (5 um in two 2.5 um fingers) and a four times wider
copy degenerated by an rppd of about 846 ohm. Its OTA holds both drains equal, which fixes gm times
that rppd, so the copy's density follows the loads' sheet resistance and not the supply. The copy's
drain is vref. Each stage servo divides the average of its main and replica drains and vref by the
same 0.8 and compares them in a long five-transistor OTA, whose output drives the bleed gates. A
drain below vref pulls the bleed gate down, and the bleed adds current until the drain, which is the
next stage's gate, sits at the copy's voltage. A 1.9 pF cap from each bleed gate to vdd sets the
servo's dominant pole and keeps the bleed's gate-source voltage still under supply ripple. The stage 2
bleed is off at ff_cold and ff_hot, where the load alone carries the stage current, and its servo
then rests with its output near vdd.

### Headroom and output level

From the ac testbench's operating point at each corner, in the 1f7b9ee run. Each bleed runs from vdd
to its drain beside the load, so its source-drain voltage is the load's drop. The servo output (vb1,
vb2) must stay clear of both rails, and the next stage sees the outputs' common mode.

| Corner | Supply (V) | Load 1 (V) | Load 2 (V) | Load 3 (V) | Bleed 1 V_SG (V) | Bleed 2 V_SG (V) | vb1 (V) | vb2 (V) | outp, outn common mode (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 0.60 | 0.60 | 0.46 | 0.60 | 0.38 | 0.60 | 0.82 | 0.53 |
| ss_cold | 1.08 | 0.42 | 0.42 | 0.35 | 0.70 | 0.65 | 0.38 | 0.43 | 0.38 |
| ss_hot | 1.08 | 0.48 | 0.47 | 0.40 | 0.65 | 0.58 | 0.43 | 0.50 | 0.44 |
| ff_hot_1v08 | 1.08 | 0.56 | 0.55 | 0.47 | 0.54 | 0.46 | 0.54 | 0.62 | 0.51 |
| ss_cold_bcs | 1.08 | 0.40 | 0.40 | 0.36 | 0.74 | 0.71 | 0.34 | 0.37 | 0.39 |
| ff_cold | 1.32 | 0.74 | 0.66 | 0.75 | 0.53 | 0.01 (off) | 0.79 | 1.31 | 0.64 |
| ff_hot | 1.32 | 0.79 | 0.74 | 0.69 | 0.49 | 0.05 (off) | 0.83 | 1.27 | 0.70 |

At 1.08 V every load and bleed keeps 0.35 V or more, and the servo outputs sit 0.34 V or more above
vss. The next stage must accept an input common mode of 0.38 V to 0.70 V. The testbenches load each
output with a PMOS input (6 um / 0.13 um, source at vdd, drain to vss through 1 kohm), which conducts
over that whole range. An NMOS input with its source at vss would be cut off at ss_cold.

### Figures per corner

From the 1f7b9ee run, core extracted.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_1v08 | ss_cold_bcs |
|---|---|---|---|---|---|---|---|
| Transimpedance (dBOhm) | 57.71 | 57.75 | 56.27 | 59.96 | 57.88 | 55.19 | 55.90 |
| Bandwidth (GHz) | 5.09 | 4.30 | 3.59 | 5.93 | 5.69 | 5.60 | 5.89 |
| Peaking (dB) | 0 | 0 | 0 | 0.47 | 0 | 0 | 0.30 |
| Input noise (uA) | 1.41 | 1.23 | 1.56 | 1.30 | 1.63 | 1.73 | 1.40 |
| Supply gain, worst of 10 samples (dB) | -31.3 | -29.0 | -31.7 | -29.9 | -33.0 | not run | not run |
| Pulse peak error (dB) | 0.19 | 0.24 | 0.17 | 0.26 | 0.12 | 0.16 | 0.39 |
| Pulse peak time difference (ps) | 0.18 | 0.23 | 0.18 | 0.90 | 0.91 | 1.05 | 1.05 |
| Step overshoot (%) | 0.55 | 0.34 | 0.47 | 3.59 | 1.76 | 1.38 | 3.04 |
| Pulse tail 300 ps after the input's fall (% of peak) | 1.76 | 2.59 | 3.03 | 0.32 | 0.84 | 1.04 | 0.47 |
| Least loop phase margin (deg) | 65.6 | 65.4 | 80.7 | 57.0 | 67.3 | 74.5 | 67.8 |
| Offset loop crossing, dark to ceiling (kHz) | 141 to 180 | 90 to 118 | 75 to 102 | 285 to 348 | 234 to 294 | 166 to 214 | 165 to 211 |

Power is 19.32 mW at tt. The supply row is judged at the five locked corners only. Referred to the
input, its worst sample is -86.8 dB(A/V) (ss_cold, -29.0 dB over 57.75 dBOhm), and every locked
corner is at -86.8 dB(A/V) or better.

The least loop margin is taken over the offset loop in the dark, with 20 uA of ambient light and at
its ceiling (100 uA), the output servo, both stage servos where they regulate, and the bias loop. The
least is the bias loop's at every corner but ss_hot, and the offset loop alone keeps 63.5 degrees
or more. The offset loop crosses between 75 kHz and 348 kHz, above the plan's 200 kHz at the fast
corners, and its low-pass sits 2.3 times above the crossing at ff_cold, against the plan's three
(listed in signoff/pending; doc/notes/offset-loop-ota.md).

### Pulse response

![Pulse response at tt](doc/plots/pulse_tt.png)
![Pulse response at ff_cold](doc/plots/pulse_ff_cold.png)

The peak time is the centre of the span around the largest sample in which the output stays within
5 % of its peak, which is the peak itself on a sharp response and the middle of a settled top
(doc/notes/pulse-peak-plateau.md). The top rises to a first crest, dips to 0.90 to 0.94 of the peak
about 80 ps later and creeps back to its settled value over about 250 ps. At tt and the slow corners
the crest stays 2.7 % or more below the settled top, and at the fast corners and ss_cold_bcs it
stands 0.4 % or more above it (lower plot), for both amplitudes, so both peak times fall on the same
part of the top. Between those corners the crest crosses the settled top, and a flat-topped pulse can
then give peak times up to about 470 ps apart by this measure while the two responses still overlay
within 1 % (doc/notes/pulse-top-notch.md).

Each falling edge leaves a tail. 300 ps after the input's fall ends, the output still carries 0.3 %
to 3.0 % of the peak (3.0 % at ss_hot), and 600 ps after it the output is within 0.12 % of its
baseline at every corner (the pulse testbench's tail_300ps_pct and tail_600ps_pct). A second return
that arrives within about 300 ps of a first therefore lands on up to 3 % of the first one's height,
and one that arrives 600 ps or more later does not. The tail comes from the spirals' port shunts, Rsi
in series with Cox, whose time constant is about 100 ps. In a hand ngspice run with each spiral's Rsi
shorted, made while the tail was traced and not kept, the tail was gone.

![Transimpedance at tt](doc/plots/ac_tt.png)
![Transimpedance at ss_hot](doc/plots/ac_ss_hot.png)

The plots in doc/plots are written by `python3 -m seitia.plots` from signoff run folders, with a label
that names the run (`make pulse` writes pulse_tt.png).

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
each drain link 0.6 um short of the next gate, which LVS must catch. `signoff run
signoff/seitia_core.toml` on commit 1f7b9ee gave SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC (kit deck; density and antenna rules not run) | no violation |
| LVS | match, shorted dummies dropped |
| Extraction | capacitance only |
| Main chain transimpedance, at least 57 dBOhm | 59.38 dBOhm worst, at ss_cold (59.46 at tt) |
| Planted fault link_via | caught by LVS |
| Area | 15,729 um2 (263.2 um by 59.8 um) |

`make coupling` on commit 060fefe (the same drawing) gave the wiring of each signal net of the main
chain, split by the net at its other end. Inner means the joints and bodies of the feedback strings
and loads. The replica is the same but for inr, which carries 19.70 fF with the strap to its dummy
cap. d3m does not couple to inp at all (coupling_d3m_inp_ff = 0).

| Net | Total (fF) | vss | vdd | Other nets (fF) |
|---|---|---|---|---|
| inp | 16.44 | 14.08 | 0 | d1m 2.37 |
| d1m | 22.80 | 15.28 | 1.76 | inp 2.37, d2m 1.47, vb1 1.12, inner 0.80 |
| d2m | 12.27 | 7.87 | 0.75 | d1m 1.47, inner 0.72, d3m 0.56, vb2 0.55, f2m 0.34 |
| d3m | 3.78 | 2.75 | 0.03 | d2m 0.56, inner 0.42 |
| f1m | 1.60 | 1.43 | 0 | inner 0.16 |
| f2m | 1.13 | 0.66 | 0 | d2m 0.34, inner 0.13 |
| f3m | 0.97 | 0.82 | 0 | inner 0.15 |

`make wiring-fit` (tools/wiring_fit.py, on commit c37d843, an earlier sizing of the same drawing)
draws and extracts the core five times, with the gain devices or the bleeds scaled by 0.75 and 1.25
in whole fingers, and fits the total of inp, d1m, d2m and d3m as a sum over the widths on each net.
Its 20 rows leave at most 0.55 fF unexplained. The gate term comes mostly from the poly end caps and
the gate strap. The chain search adds these terms to each net with `--layout`.

| Term | Fit |
|---|---|
| Gain device drain | 0.040 fF/um |
| Bleed drain | 0.028 fF/um |
| Next stage's gate | 0.074 fF/um |
| Routing | 2.1 fF a net |

The wiring is not what costs the extracted core its bandwidth. The extraction writes each finger as
a transistor of its own, and the kit's model divides the outer gate fringe (cfrw) by the finger
count, so a single finger carries more fringe per um than a many-finger instance. In a hand ngspice
run at tt (drain at 0.6 V, gate at 0.55 V) on an earlier sizing, a stage 1 device as 64 single
fingers, as extracted, had 77 fF of gate-drain capacitance against 65 fF as the schematic's one
instance of 64 fingers. The chain search carries this as extra capacitance per um of device width: 0.205 fF/um from gate to
drain and 0.19 fF/um from gate to source for the NMOS gain devices, and 0.095 fF/um from gate to
drain for the PMOS bleeds. The bandwidth still falls from
5.22 GHz on the schematic to 3.59 GHz extracted at ss_hot.

## Testbenches

Each testbench is a plain ngspice deck in benches/ that signoff runs at every corner of the
configuration. Figures that need more than a measure are computed by `python3 -m seitia.benchpost`
from the files that the deck writes into its run folder.

| Testbench | Figures | Corners |
|---|---|---|
| ac | zt_dbohm, bw_ghz, peaking_db; headroom: load1_v to load3_v, bleed1_vsg_v, bleed2_vsg_v, vb1_v, vb2_v, out_cm_v | all |
| extension | bw_ratio, against a copy with each spiral's series branch shorted | tt |
| noise | in_rms_ua, output noise from 1 MHz to 4 GHz over the midband transimpedance | all |
| supply | gain_db, an AC source in series with vdd | locked, 10 mismatch samples |
| power | power_mw, from a 2 us transient | tt |
| pulse | peak_error_db, peak_skew_ps, overshoot_pct, tail_300ps_pct, tail_600ps_pct | all |
| loop | phase_margin_deg, the least over seven open copies: the offset loop in the dark, with ambient light and at its ceiling, the output servo, each stage servo and the bias loop | all |
| startup | start_ratio, the whole front end ramped from 0 V against a copy kicked into conduction | all |
| offset | offset_mv with d3_diff_mv, sink_ua and ota_rail_flag | tt, 20 mismatch samples |
| linearity | peak_error_db at 100 uA | tt |
| core (signoff/seitia_core.toml) | zt_main_dbohm, inp to d3m at 100 MHz | tt, ss_cold, ff_hot |

The photodiode is a current source with 150 fF at inp. Pulses are 1 ns wide with 100 ps edges.
Schematics carry junction areas and the kit's cparasitic wire loads, except inside the drawn core,
whose wiring comes from its extraction.

The loop testbench breaks each loop with a 1e12 H inductor from the OTA output to the gate that it
drives and a 1 F cap from the gate to the test source, so every copy sits at its own operating point
and the break is open from 1 Hz up. A copy whose chain outputs have not settled, or a stage servo that
is active (its output more than 0.1 V below vdd) but has less than unity loop gain at 1 Hz, prints no
margin, and the row then has no value.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| servo_hold_cap_small | tests/faults/servo_hold_cap_small.patch draws the stage 1 servo's hold cap 3 um on a side instead of 36 um | the offset loop phase margin row (17 degrees at tt) |
| link_via | tests/faults/core_link_via.patch stops each drain link's Metal2 drop 0.6 um short of the next gate | LVS of seitia_core |

The bias start-up row has no planted case. Moving the start-up pull-down away from the gates that it
should pull no longer fails it, because the whole front end starts during the ramp without it at
tt, ss_cold, ss_hot and ff_cold (doc/notes/bias-startup-fault.md).

## Open items

signoff/pending lists every row that is missed and every part not built yet, each with its reason.
In short:

- The bandwidth misses 4 GHz at ss_hot (3.59 GHz) on the extracted core, after three recorded
  attempts (doc/notes/chain-gain-bandwidth.md).
- The Verilog-A model, its model bench and row, and its planted fault are not built.
- Stages 2 and 3 have no spiral that the cancellation condition can give at their light feedback.
- The offset loop's crossing leaves the plan's 50 to 200 kHz window at the fast corners, and its
  low-pass sits 2.3 times above it at ff_cold, against three.

doc/crossings.md records the three crossings outside the locked corners. doc/design_review.rst keeps
the design review table, and doc/notes/ holds a note on each design failure met.
