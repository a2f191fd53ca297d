Design review
=============

The plan was reviewed before design by reviewers who had no part in it (rows 1 to 9). Two cases
were raised later from the plan and the specification (rows C1 and C2). A second review after the
first whole circuit gave findings 10 to 15, and a third, once the specification was met on commit
5c7ce41, gave findings 16 to 20 on the modes beyond the specification and finding 21 on the spread
over mismatch. Row 22 is a crossing that no corner covered. The reviews themselves are kept in the plan's design review.

Each row keeps the finding's failing case, its severity, what the design does about it and the test
or run that covers it. The failing cases of rows 1 to 20 carry the reviewers' hand figures, except
where a run is named. Every other figure names the run that made it, so you can repeat it. Rows 1
to 20 describe the circuit of commit 5c7ce41 and cite older runs only for its history, except
rows 1, 2 and 18, which give the circuit of commit fc307ef. Row 21 describes the changes from
commit 0701d66 on, which widened the bias copy and raised stage 1's spiral. Rows 16 to 18 also
give the evaluation of the low-gain split by `make low-gain` on commit d2969ec, whose circuits are
those of commit fc307ef. The README and doc/datasheet.md give the run on commit 36033f3.

Every `signoff run signoff/seitia.toml` or `signoff sim signoff/seitia.toml` named here from
commit fd37bcd on simulates the core (both chains and the bias) extracted from its drawn layout,
and every other cell from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 34 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Equation 5.4 asks for 10 nH to 30 nH at the planned feedback, where the spiral model
       self-resonates below 4 GHz and its ports load every node with a few hundred ohms.
     - high
     - Every spiral is held to 5 nH. On commit fc307ef the spirals are 4.50, 0.30 and 0.30 nH,
       and each faces its stage input. Stage 1's spiral is derived from the exact cancellation
       condition (rows 2 and 10). Stages 2 and 3 feed back through 827 ohm and 2.42 kOhm, above
       the 194 ohm plus 1/Gm at which a spiral's feedback zero can be real, so they keep 0.30 nH,
       the smallest spiral that the chain search takes. That gap stands in signoff/pending as
       inductor_derivation.
     - `make inductors` fails on any spiral over 5 nH (test_spiral_check_fails_on_6nh). The ac
       rows at every corner.
   * - 2
     - Exact zero-pole cancellation leaves a pair with a damping of 0.5, 3.3 dB of peaking and
       30 % overshoot.
     - high
     - The damping rule lowers stage 1's exact value in steps of 0.005 until the whole front end's
       step overshoots by at most 8 % at every corner. The plan's figure, 6.8 %, the overshoot of
       a lone pair at a damping of 0.65, cut the spiral to 4.32 nH, which left the bandwidth over
       mismatch short at ss_hot (row 21). `make inductors` on the circuits of commit fc307ef gives
       5.14 nH exact at tt and a factor of 0.875, so the spiral is 4.50 nH and the step overshoots
       by 7.91 % at worst (ff_cold). In `signoff run
       signoff/seitia.toml` on commit fc307ef the front end peaks by 1.73 dB at most (ff_cold) and
       1.78 dB over the mismatch samples. The rule was first judged on the chain model, which rings
       more than the circuit, and gave 3.55 nH on commit fd37bcd and a pulse-timing miss (row 4,
       doc/notes/damping-rule.md).
     - Peaking and pulse rows at every corner. The fitted poles and zeros in doc/inductors.md.
   * - 3
     - Each stage's input resistance loads the previous drain, so the planned gain split gives
       about 51 dBOhm after the buffer.
     - high
     - The chain is sized on the whole front end at every corner of the configuration by
       tools/chain_search.py, with the drawn core's wiring and finger capacitance estimated. In
       `signoff run signoff/seitia.toml` on commit 5c7ce41 it reaches 56.31 dBOhm at the worst
       locked corner (ss_hot) and 55.22 dBOhm at ff_hot_1v08.
     - The chain model against ngspice at tt (test_ngspice_model_matches_at_tt). The
       transimpedance row at seven corners.
   * - 4
     - 1 dB of peaking gives about 1 dB of pulse error, and each stage's Q rises from tt to ff_cold.
     - high
     - The plan's bound of 0.3 dB of peaking is not kept. The front end peaks by 1.35 dB at
       ff_cold, and the pulse rows judge what that costs. In `signoff run signoff/seitia.toml` on
       commit 5c7ce41 they read 0.64 dB of peak error and 0.86 ps of peak-time difference at worst,
       both at ss_cold_bcs. With stage 1's spiral at 3.55 nH the peak-time row missed at
       ss_cold_bcs (467.5 ps in the same command on commit fd37bcd), because the first crest of the
       pulse top equalled its settled top there (doc/notes/pulse-top-notch.md).
     - Pulse rows at every corner. The pulse testbench prints the step overshoot.
   * - 5
     - A standing sink current below four sigma of the chain offset lets one sample in five drive
       the main sink to zero and open the loop.
     - medium
     - The sinks are sized from the measured chain offset, not the plan's. In the offset testbench
       of `signoff run signoff/seitia.toml` on commit fd37bcd the main sink carried 67 to 132 uA
       over 20 samples at tt, a mean of 90.7 uA and a sigma of 18.8 uA, which puts the standing
       current at about 4.8 sigma (doc/notes/chain-offset.md). The loop testbench's ceiling case
       carries 100 uA of photocurrent, 20 uA of ambient plus four sigma. Commit 2337741
       degenerated the sinks further, after which doc/notes/offset-loop-ota.md gives a standing
       current of 108 uA at tt.
     - Offset testbench over 20 samples at tt, which prints the sink current and flags an OTA
       output within 0.1 V of a rail. The loop row at the ceiling.
   * - 6
     - The loop testbench measured phase margin at the easiest sink current.
     - medium
     - The main sink is degenerated with 1.3 kOhm of rppd, and the loop testbench reports the
       least margin over the offset loop in the dark, with 20 uA of ambient light and at the
       ceiling, the output servo, both stage servos and the bias loop. In `signoff run
       signoff/seitia.toml` on commit 5c7ce41 the offset loop crosses between 54 kHz (ss_hot,
       dark) and 191 kHz (ff_cold, ceiling), so the plan's window of 50 to 200 kHz holds at every
       corner. No testbench applies an ambient step.
     - Offset loop phase margin row, 57.0 degrees at worst (ff_cold) in the same run.
   * - 7
     - The AC-coupled buffer leaves the followers' own offset at the output, about 7 mV in 20
       samples.
     - medium
     - An output servo moves the follower gate bias from outp - outn.
     - Output offset stretch row, 0.96 mV at worst (tt, sample 17 of 20) in `signoff run
       signoff/seitia.toml` on commit 5c7ce41.
   * - 8
     - The budget's gm/ID of 11 /V was optimistic for the kit.
     - medium
     - The chain search works from the kit's operating points. At tt stage 1 carries 3.67 mA in
       193.32 um, about 19 uA/um, with a gm of 38.51 mS, so its gm/ID is 10.5 /V (`make
       inductors` on the circuits of commit 3146cba).
     - Operating-point table of doc/inductors.md.
   * - 9
     - The CI time estimate left out the fault reruns.
     - low
     - The planted circuit faults aim at short testbenches: servo_hold_cap_small at the loop
       testbench and spiral_l1m_decimal at the extension testbench, which runs at tt alone. A
       first choice that latched a servo made the faulted operating point take 20 minutes at
       ss_hot and was replaced (doc/notes/bias-startup-fault.md).
     - The CI log. `.ci/run` on a clean clone of commit 464cc28 passed in 439 s (README).
   * - C1
     - The output servo is a second loop that no testbench opened, and a further pole could make
       the outputs oscillate while every row passes.
     - high
     - The servo has one dominant pole at its OTA output. The loop testbench breaks it as well,
       and the loop row takes the least margin over every loop.
     - Offset loop phase margin row. `make crossings` on commit 05614e0 reads the servo's own
       margin as 86.0 degrees at ff_hot_1v08, 81.0 at ss_cold_bcs and 71.6 at ff_cold_wcs.
   * - C2
     - The plan's next-stage load, an NMOS with its source at vss, is cut off at ss_cold, so the
       testbenches would load the buffer with an off gate.
     - medium
     - The testbenches load each output with a PMOS input (6 um by 0.13 um, source at vdd), which
       conducts over the outputs' common mode of 0.38 V (ss_cold) to 0.70 V (ff_hot) in the ac
       testbench of `signoff run signoff/seitia.toml` on commit 5c7ce41. The datasheet states
       that range for every corner.
     - The ac testbench prints out_cm_v at every corner.
   * - 10
     - Equation 5.4 overestimates the cancelling inductance. Fitted to the L = 0 rows of the
       thesis's tables 5.1 to 5.3, its own stage needs 1.8, 3.25 and 4.5 nH, where equation 5.4
       gives 5.0, 8.6 and 12.1 nH.
     - high
     - Each spiral is solved from the exact condition on the chain model. The stage's
       left-half-plane feedback zero meets the lowest real pole that it reaches, with the
       spiral's own parasitics set at every l. Equation 5.4 is printed beside it as the first
       estimate. `make inductors` on the circuits of commit 3146cba gives 11.52 nH by equation 5.4
       for stage 1 at tt, against 5.14 nH exact. The case held.
     - test_exact_condition_on_the_thesis_stage, which fits the stage to the tables' poles and
       checks the exact values within 10 %. `python3 -m pytest -s
       tests/test_stage_model.py::test_exact_condition_on_the_thesis_stage` on commit 0701d66
       finds 1.69, 3.11 and 4.52 nH, with equation 5.4 at 4.98, 8.56 and 12.14 nH. The
       pole-zero fit at every corner in doc/inductors.md.
   * - 11
     - With every spiral derived, the gain split of the first circuit is out of reach.
     - high
     - `make inductors` on the circuits of commit 3146cba puts the largest transimpedance with
       every spiral derived at 4.4 GHz at 23.99 dBOhm at tt. The chain search with every spiral
       derived reached 40.3 dBOhm at its worst corner, ss_hot (`python3 tools/chain_search.py
       tools/heavy_feedback_sizing.json 15 build/feasibility_all.json --derive all --locked
       --workers 6 --seed 1 --step 0.15` on commit c013af7). The case held, so only stage 1
       carries a derived spiral, stages 2 and 3 run at light feedback for gain, and the gap stands
       in signoff/pending. The chain model chooses the spiral's order for each stage and keeps it
       from fb to the input for all three.
     - The chain model's report in doc/inductors.md. The transimpedance row.
   * - 12
     - Rf1's own corner is larger than a symmetric spread budget allows, and resistors alone move
       the chain about 4.3 dB.
     - high
     - Each feedback resistor is 15 % rsil and 85 % rppd, the loads' family, so the chain's ratios
       cancel their corners. The stage devices are held at a density set by a constant-gm cell
       built from a copy of the stage device against an rppd like the loads. The chain search
       scores the least transimpedance over the corners, so tt lands where the worst corner needs
       it. In `signoff run signoff/seitia.toml` on commit 5c7ce41 the transimpedance is
       57.75 dBOhm at tt and spans 55.22 to 60.02 dBOhm over the seven corners. The first whole
       circuit spanned 48.7 to 52.2 dBOhm over the locked corners (the same command on commit
       efcc4c0) and 44.8 to 58.0 dBOhm over the crossings (doc/notes/chain-gain-bandwidth.md).
       Two crossings where it missed, ff_hot_1v08 and ss_cold_bcs, are corners of
       signoff/seitia.toml. The third, ff_cold_wcs, gives 62.10 dBOhm (`make crossings` on commit
       05614e0).
     - The transimpedance row at seven corners. doc/sensitivity.md (each family moved alone,
       `make sensitivity` on commit eca0f53) and doc/crossings.md.
   * - 13
     - A PMOS bleed from the beta-multiplier adds no gm at the slow corners and costs noise.
     - high
     - The bias is a constant-gm cell of a stage-device copy against an rppd, and two servos
       hold the bleeds at d1 and d2 so that each stage drain sits at that cell's density. Both
       servos are opened in the loop testbench and start from 0 V in the startup testbench with
       the whole front end. In `signoff run signoff/seitia.toml` on commit 5c7ce41 the input noise
       is 1.75 uA at worst (ff_hot_1v08), and the start-up ratio is 1 at every corner. `make
       crossings` on commit 05614e0 reads the stage servos at 82.9 degrees or more at the two
       crossings kept as corners. The case held for the plan's bleed, and the design uses the
       review's fix.
     - The noise and bandwidth rows at seven corners. The loop and startup rows. The planted
       fault servo_hold_cap_small, which the loop row fails (17 degrees at tt, as the README's
       planted faults table gives it).
   * - 14
     - More gain brings more supply gain and a faster offset loop.
     - high
     - In `signoff run signoff/seitia.toml` on commit 5c7ce41 the supply gain is -29.0 dB at
       worst (ss_cold, sample 8 of 10). With 57.83 dBOhm there, that is -86.8 dB(A/V) referred to
       the input, inside the -81.5 dB(A/V) budget at every locked corner. The OTA was rescaled with
       the gain (commits 2337741 and 71faa7a), and the same run's crossing reaches 191 kHz at the
       ff_cold ceiling, inside the 50 to 200 kHz window. doc/notes/offset-loop-ota.md puts the
       low-pass 3.4 times above the crossing at ff_cold. The case held.
     - The supply row over ten samples at five corners. The loop row at seven corners.
   * - 15
     - Extraction would drop the wire loads of the spiral nets, and the floor plan ran inp past d3.
     - high
     - The 10 fF loads on every net that leaves the core sit in seitia_open. Each chain runs along
       the axis from inp to d3, each stage's spiral pins sit beside it at the outer edge, and inp
       and f1 run between vss lines. `make coupling` on commit 060fefe gives 0 fF from d3m to
       inp. The extraction cost more than the wiring, because it writes each finger as a device of
       its own and the kit's model gives a single finger more gate fringe than a many-finger
       instance. With stage 1's spiral at 3.91 nH the extracted core reached 3.59 GHz at ss_hot
       (`signoff run signoff/seitia.toml` on commit 1f7b9ee). Stage 1's spiral was then derived
       on the chain with the wire loads and the extraction's estimate, and the same command on
       commit 5c7ce41 gives 4.14 GHz at ss_hot (doc/notes/spiral-derivation-loads.md). The case
       held, and its cost was larger than it predicted.
     - The bandwidth row on the extracted core. `make coupling` prints coupling_d3m_inp_ff.
       signoff/seitia_core.toml judges DRC, LVS and extraction.
   * - 16
     - A gain element that carries no DC gives a shelf, not a step. A switch and resistor in
       series with a cap is open below 1/(2 pi R C), and a 1 ns pulse stays within 1 dB of the
       low-gain value only if the time constant exceeds about 73 ns (0.25 to 0.37 nF for each of
       four 100 to 200 ohm elements). With a buildable 5 pF the step at 100 MHz is about 2 dB, and
       a 1 mA pulse peaks about 15 dB above linear.
     - high
     - Not built. The split that `make low-gain` evaluates on a copy keeps the step down to DC:
       R1 from d1 to each input and R2 between d2m and d2r, both between nodes at one DC level.
       With ideal switches the transimpedance at 1 and 10 MHz is within 0.6 dB of its 100 MHz
       value at every corner. The offset loop's gain falls with the chain's, to -2.4 dB at 1 Hz at
       ss_hot, so its transconductance would have to switch with glo. The switches do not fit (row
       18), so the low-gain items stand in signoff/pending (doc/notes/low-gain-mode.md).
     - `make low-gain` on commit d2969ec (doc/low-gain.md): the low-gain deck of the copy (ac response
       at 1, 10 and 100 MHz, pulses of 10 uA to 2 mA) at every corner in both modes, core
       extracted, with ideal switches and with transmission gates, and the supply and loop
       testbenches with ideal switches. No row of signoff/seitia.toml runs it, because no mode is
       built.
   * - 17
     - At 1 mA stage 2's gate swings about three times its linear range. Stage 2 runs at an
       overdrive of about 0.22 to 0.27 V, so 1 dB is reached at 48 to 60 mV on d1, while stage
       1's drain moves by Rf1 times the current, about 150 mV. That is 2.8 to 3.6 dB of error
       open loop, worst at ss_cold, and the peak-time row goes with it. Gain removed after d1
       cannot help.
     - high
     - Not built. With ideal switches, R1 of 250 ohm brings inp to d1 to about 70 ohm: d1 moves
       by 70 to 74 mV at 1 mA, and stage 2's least drain current is 1.17 mA at tt and 0.72 mA at
       ss_cold (0.44 mA and 0.15 mA in high gain). A 1 mA pulse is within 1 dB of linear at five
       corners, at -1.47 dB at ff_cold and +1.07 dB at ss_cold_bcs. So stage 2 takes more than the
       finding's 50 mV. The largest current within 1 dB is 0.89 to 1.93 mA, except at
       ss_cold_bcs, where the error passes 1 dB near 0.26 mA and comes back. The high-gain chain
       stays within 1 dB to 0.47 to 0.56 mA at five corners.
     - `make low-gain` on commit d2969ec: the whole front end in a copy, not the linear chain model,
       which has no large-signal form. Pulses of 10 uA to 2 mA at every corner in both modes print
       d1's excursion and the largest current within 1 dB. The same deck on the schematic core at
       tt and ss_cold prints stage 2's least drain current.
   * - 18
     - The mode switches spend more than the whole bandwidth margin. At ss_hot the bandwidth has
       3.5 % of margin (4.14 GHz in `signoff run signoff/seitia.toml` on commit 5c7ce41) and falls
       about 0.25 % for each fF on the chain's nodes, so about 15 fF in all. A PMOS switch on a
       0.5 to 0.7 V node has 0.15 to 0.2 V of overdrive, so at 25 to 50 ohm it is 100 to 300 um
       wide with 50 to 150 fF on each node. A sleeping channel adds about 35 fF to a shared
       output (about 0.4 dB at 4.1 GHz), and the plan's 100 fF limit there would cost more than
       1 dB.
     - high
     - Not built. The budget is in seitia/core_loads.py: 100 fF on each d1 and d2, 50 fF on
       each d3 and 35 fF on each output. With it on the circuit of commit 0701d66, `python3
       tools/mode_budget.py` (core extracted) gives 2.09 GHz at ss_hot. The chain search with the
       budget (`tools/chain_search.py ... --layout --modes`) found at best 2.81 GHz at 49.6 dBOhm on
       its estimate, far from the 4.4 GHz and 56.3 dBOhm aimed at, so the resize is out of reach
       with today's topology. The margin that is left holds about 0.5 fF on d3 and 1.5 fF on the
       other nodes. This stands in signoff/pending as mode_budget
       (doc/notes/chain-gain-bandwidth.md). The transmission gates that the low-gain split needs at
       ss_cold, measured by the switch deck of `make low-gain` (24.2 kOhm um and 0.62 fF per um on
       each terminal), are 387 um and 1933 um per device. Present and open, they take the high-gain
       bandwidth at ss_hot to 0.505 to 0.522 GHz over 20 samples, so no low-gain mode is built.
     - `make low-gain` on commit d2969ec: the ac testbench over 20 samples at ss_hot on the extracted
       core with the gates present and open, and without them (4.011 to 4.375 GHz). The ac
       testbench with sleeping copies on the outputs belongs to power-down, which is not built
       and has no run yet.
   * - 19
     - The bias start-up branch defeats power-down. XS1 always pulls its sense node up, and once
       vbn falls XS2 releases it and XS3 pulls vpg to vss. Against a switch that lifts vpg it
       draws 0.15 to 0.25 mA at tt. If the branches are opened instead, the bias wakes with its
       mirror at full gate drive (about 0.4 mA against 0.1 mA) and overshoots vref and vbn. The
       output servo's drivers and the follower gate bias draw about 5 uA more.
     - medium
     - Not built yet. The plan gates the start-up branch by pd and counts every static path in
       the power-down current.
     - No row yet. The plan measures the power-down current at tt and ff_hot, and powers up from
       0 V with pd high, then lets pd fall and takes the start-up ratio from that state.
   * - 20
     - Held loop voltages will not hold to a few mV with short switches. The output servo's hold
       node reaches the outputs at about 0.25 V/V, so it must return within about 20 mV for 3 mV
       at the output. A minimum-length sg13_lv switch whose far side drifts to a rail leaks tens
       of pA to about 1 nA at ff_hot, which is 27 mV on 7.4 pF in 200 us at 1 nA. A channel
       powered up with pd high has held nothing, and its first wake is a cold restart of 20 to
       100 us that no row covers.
     - medium
     - Not built yet. The plan isolates each hold node by the OTAs' own long output devices with
       their tails cut, or by long hold switches, and takes the droop from a power-down operating
       point at ff_hot. The first wake after a power-up with pd high gets its own row (200 us).
     - No row yet. The plan prints the net current into each hold node at a power-down operating
       point at ff_hot, and each hold node at pd's fall against its awake value in a wake-up
       transient at tt and ff_hot, and runs a power-up with pd high followed by a wake.
   * - 21
     - The nominal device meets every binding row, but not every die does.
       `signoff sim signoff/seitia.toml ac --samples 20` at every corner on commit 50ebefe found
       9 of 20 samples below 4 GHz at ss_hot (3.58 to 4.32 GHz, sigma 0.18 GHz), 9 of 20 below
       55 dBOhm at ff_hot_1v08 (54.16 to 56.16 dBOhm, sigma 0.61 dB) and 2 of 20 below 55 dBOhm at
       ss_cold_bcs (54.09 to 57.09 dBOhm). Every sample met both limits at the other four corners.

       The cause is the bias. `make mismatch-split` (seitia/mismatch_split.py) on the circuits of
       commit 50ebefe switches mismatch on in one group of devices at a time, over 20 samples at
       ff_hot_1v08 on the schematic. The transimpedance sigma is 0.707 dB with every group,
       0.685 dB with the bias alone and 0.699 dB with the bias core's copy devices (XM1 and XM2)
       alone. The other groups give 0.042 dB (main chain devices), 0.059 dB (replica devices),
       0.105 dB (chain resistors), 0.038 dB (bleeds), 0.102 dB (servos), 0.020 dB (offset loop)
       and 0.005 dB (buffer). The sigma of vb2 is 0.131 V with every group and 0.115 V with the
       bias alone. The beta-multiplier multiplies the threshold mismatch of XM1 and XM2 about two
       to three times onto vref, which every stage servo copies, so every bleed moves together.
       The review's first guess, the main chain's offset from its replica left in the servos, is
       not the cause.
     - high
     - The bias core's copy devices are four times larger in area (XM1 20 um by 0.13 um in 8
       fingers, XM2 80 um in 32 fingers, XM3 80 um by 1 um), and XRB is resized so that vref stays
       where it was. The bias loop's compensation cap grew to 40 um by 40 um to keep the loop's
       margin with the wider XM3. Stage 1's spiral is now 4.5 nH, its exact 5.14 nH lowered under
       an overshoot limit of 8 % instead of 6.8 %, because over mismatch the bandwidth at ss_hot
       binds first.

       With the larger copy, `make mismatch-split` on commit 3d68323 (the circuits of 0701d66)
       gives a schematic transimpedance sigma of 0.449 dB at ff_hot_1v08, of which 0.383 dB is
       still the bias copy. In `signoff run signoff/seitia.toml` on commit fc307ef, over 20
       samples at each of the seven corners, the bandwidth is 4.011 GHz at least (ss_hot), the
       peaking 1.776 dB at most (ff_cold) and the transimpedance 54.674 dBOhm at least
       (ff_hot_1v08, sample 4), with 2 of 140 samples below 55 dBOhm. The input noise is 1.782 uA
       at most over the 20 samples at ff_hot_1v08. A copy eight times the first sizing's area took
       the power over 20 mW, and the chain search found no sizing with more transimpedance at the
       same bandwidth (doc/notes/chain-gain-bandwidth.md). The row was met by row 22's bias
       reference.
     - Rows transimpedance_mismatch, bandwidth_mismatch, peaking_mismatch and
       input_noise_mismatch of signoff/seitia.toml. doc/mismatch-split.md (`make
       mismatch-split`). doc/notes/mismatch-spread.md.
   * - 22
     - ss_hot_bcs (ss, 1.08 V, 105 C, fast passives): 53.96 dBOhm.
     - high
     - Bias reference half rhigh, bleeds wider, stage 2's load and feedback raised, stage 3's
       rsil 1 um wide: 55.83 dBOhm (signoff run, commit 36033f3).
     - Corner ss_hot_bcs. doc/notes/transimpedance-fast-passives-hot.md.

The design also departs from the plan where no independent review has looked: the spiral's
orientation, the feedback resistor's mix, the PMOS next-stage load, the open top level for the loop
testbench, the stage servos' dividers, the damping rule judged on the whole front end's step and
the sizing against the extraction's estimates. The README's Blocks section and doc/notes/ give the
reasons.
