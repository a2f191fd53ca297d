Design review
=============

The plan was reviewed before design by reviewers who had no part in it (rows 1 to 9), two cases
were raised later from the plan and the specification (rows C1 and C2), and a second review after
the first whole circuit gave findings 10 to 15. The table keeps each finding with its failing case,
its severity, what the design does about it and the test or run that covers it. Unless a row says
otherwise, its figures come from `signoff run signoff/seitia.toml` on commit 1f7b9ee, with the core
(both chains and the bias) extracted from its drawn layout and every other cell from its schematic.
Figures of the first circuit come from the same command on commit b087fb6, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 34 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Equation 5.4 asks for 10 nH to 30 nH at the planned feedback, where the spiral model
       self-resonates below 4 GHz and its ports load every node with a few hundred ohms.
     - high
     - Every spiral is held to 5 nH (1.59, 0.39 and 0.33 nH). Each spiral faces its stage input.
       Stages 2 and 3 run with light feedback, where the exact cancellation condition has no
       solution up to 20 nH, so their spirals come from the chain search. That gap is listed in
       signoff/pending.
     - `make inductors` fails on any spiral over 5 nH (test_spiral_check_fails_on_6nh). The ac
       row at every corner.
   * - 2
     - Exact zero-pole cancellation leaves a pair with a damping of 0.5, 3.3 dB of peaking and
       30 % overshoot.
     - high
     - Stage 1's exact cancellation value is 1.37 nH at tt (equation 5.4 gives 5.66 nH). The chain
       model's damping rule (0.65 at tt) lowers it by a factor of 0.82 to 1.12 nH, while the design
       uses 1.59 nH for bandwidth at the slow corners, with a chain-model damping of 0.47. The whole circuit peaks by 0.28 dB at most (ff_cold) and its
       step overshoots by 1.3 % at most.
     - Peaking and pulse rows at every corner. The fitted poles and zeros in doc/inductors.md.
   * - 3
     - Each stage's input resistance loads the previous drain, so the planned gain split gives
       about 51 dBOhm after the buffer.
     - high
     - The chain is sized on the whole front end at all five corners by tools/chain_search.py. It
       still reaches only 48.7 dBOhm at ff_hot, which is listed in signoff/pending.
     - The chain model against ngspice at tt (test_ngspice_model_matches_at_tt). Transimpedance
       and bandwidth rows.
   * - 4
     - 1 dB of peaking gives about 1 dB of pulse error, and each stage's Q rises from tt to ff_cold.
     - high
     - Peaking is at most 0.3 dB at every corner in the chain search. The pulse testbench prints the
       step overshoot, and its waveform was checked at tt and ff_cold.
     - Pulse rows at every corner (0.05 dB and 0.78 ps at worst).
   * - 5
     - A standing sink current below four sigma of the chain offset lets one sample in five drive
       the main sink to zero and open the loop.
     - medium
     - The chain offset measured 54 uA sigma at tt (20 samples on the chain sizing before b087fb6,
       not repeated since), not 10 to 20 uA. Each sink stands at about 220 uA at tt and the loop
       testbench's ceiling case carries 236 uA.
     - Offset testbench over 20 samples (sink current 103 to 326 uA, no OTA output near a rail).
   * - 6
     - The loop testbench measured phase margin at the easiest sink current.
     - medium
     - The main sink is degenerated with 360 ohm, and the loop testbench reports the least margin in
       the dark, with 20 uA of ambient light and at the ceiling.
     - Offset loop phase margin row (77.4 degrees at worst, ff_cold). The crossing spans 46 kHz
       (ss_hot, dark) to 177 kHz (ff_cold, ceiling), so the plan's 50 kHz floor is missed at ss_hot.
       No row holds that floor.
   * - 7
     - The AC-coupled buffer leaves the followers' own offset at the output, about 7 mV in 20 samples.
     - medium
     - An output servo moves the follower gate bias from outp - outn.
     - Output offset stretch row (0.87 mV at worst over 20 samples).
   * - 8
     - The budget's gm/ID of 11 /V was optimistic for the kit.
     - medium
     - The stages run near 22 uA/um, where gm/ID is about 10 /V, from the kit's operating points.
     - Operating-point table of doc/inductors.md.
   * - 9
     - The CI time estimate left out the fault reruns.
     - low
     - The planted fault aims at the short startup testbench.
     - The CI log's run time (about a minute for the whole sign-off on 8 cores).
   * - 1
     - Equation 5.4 asks for 10 nH to 30 nH at the planned feedback, where the spiral model
       self-resonates below 4 GHz and its ports load every node with a few hundred ohms.
     - high
     - Every spiral is held to 5 nH (3.91, 0.30 and 0.30 nH). Each spiral faces its stage input.
       Stage 1's spiral is derived from the exact cancellation condition (row 10). Stages 2 and 3
       feed back through more than the 194 ohm plus 1/Gm at which a feedback zero can be real, so
       they keep the smallest spiral that the search takes, and that gap is listed in
       signoff/pending.
     - `make inductors` fails on any spiral over 5 nH (test_spiral_check_fails_on_6nh). The ac
       row at every corner.
   * - 2
     - Exact zero-pole cancellation leaves a pair with a damping of 0.5, 3.3 dB of peaking and
       30 % overshoot.
     - high
     - Stage 1's exact value is 3.91 nH at tt. The damping rule lowers it only while the whole
       front end's step overshoots by more than 6.8 % at some corner. The chain model alone
       overshoots by 9.8 % at the exact value, but the whole front end with the extracted core
       overshoots by 3.56 % at worst (ff_cold), so the spiral is the exact 3.91 nH. The circuit
       peaks by 0.47 dB at most (ff_cold). The first form of the rule, judged on the chain model,
       gave 3.55 nH and a pulse-timing miss (doc/notes/damping-rule.md).
     - Peaking and pulse rows at every corner. The fitted poles and zeros in doc/inductors.md.
   * - 3
     - Each stage's input resistance loads the previous drain, so the planned gain split gives
       about 51 dBOhm after the buffer.
     - high
     - The chain is sized on the whole front end at every corner of the configuration by
       tools/chain_search.py, with the drawn core's wiring and finger capacitance estimated. It
       reaches 56.3 dBOhm at the worst locked corner (ss_hot) and 55.2 dBOhm at ff_hot_1v08.
     - The chain model against ngspice at tt (test_ngspice_model_matches_at_tt). The
       transimpedance row at seven corners.
   * - 4
     - 1 dB of peaking gives about 1 dB of pulse error, and each stage's Q rises from tt to ff_cold.
     - high
     - Peaking is 0.47 dB at most (ff_cold), and the pulse peak error is 0.39 dB at worst
       (ss_cold_bcs). With stage 1's spiral at 3.55 nH the peak-time row missed at ss_cold_bcs
       (467.5 ps, fd37bcd), where the first crest of the pulse top equalled its settled top. At
       the exact 3.91 nH the crest stands clear of the settled top at every corner, and the row
       reads 1.05 ps at worst (doc/notes/pulse-top-notch.md).
     - Pulse rows at every corner.
   * - 5
     - A standing sink current below four sigma of the chain offset lets one sample in five drive
       the main sink to zero and open the loop.
     - medium
     - The chain offset referred to inp was measured again on the final chain: 18.7 uA sigma over
       20 samples at tt. The main sink stands at 90.7 uA on average (4.8 sigma), and the loop
       testbench's ceiling case carries 100 uA of photocurrent, 20 uA of ambient plus four sigma.
     - Offset testbench over 20 samples (sink current 67 to 132 uA, no OTA output near a rail).
       The loop row at the ceiling.
   * - 6
     - The loop testbench measured phase margin at the easiest sink current.
     - medium
     - The main sink is degenerated with 360 ohm, and the loop testbench reports the least margin
       in the dark, with 20 uA of ambient light, at the ceiling, and over the output servo, both
       stage servos and the bias loop. The offset loop now crosses between 74 kHz (ss_hot, dark)
       and 348 kHz (ff_cold, ceiling), so the plan's 50 kHz floor holds at every corner. Below it
       the loop would follow an ambient step more slowly, never less stably. At the slowest
       crossing a step is removed with a time constant of about 2.2 us; a 20 uA step moves d3m by
       about 19 mV before that (the core's 59.4 dBOhm from inp to d3m at tt), which the buffer's
       AC coupling passes only as a slow common shift. That is a hand estimate; no testbench
       applies an ambient step.
     - Offset loop phase margin row (57.0 degrees at worst, the bias loop at ff_cold; 63.5
       degrees for the offset loop itself, ff_cold ceiling). The plan's 200 kHz ceiling is
       missed at the fast corners and listed in signoff/pending (row 14).
   * - 7
     - The AC-coupled buffer leaves the followers' own offset at the output, about 7 mV in 20 samples.
     - medium
     - An output servo moves the follower gate bias from outp - outn.
     - Output offset stretch row (1.11 mV at worst over 20 samples at tt).
   * - 8
     - The budget's gm/ID of 11 /V was optimistic for the kit.
     - medium
     - Stage 1 runs at 19 uA/um at tt, where its gm/ID is 10.5 /V (38.6 mS at 3.67 mA), from the
       kit's operating points.
     - Operating-point table of doc/inductors.md.
   * - 9
     - The CI time estimate left out the fault reruns.
     - low
     - The planted circuit fault aims at the loop testbench, whose faulted runs take about half a
       minute. A first choice that latched a servo took 20 minutes at ss_hot and was replaced
       (doc/notes/bias-startup-fault.md).
     - The log of `signoff run signoff/seitia.toml` on fd37bcd: 162 s for the rows and 28 s for
       the planted fault on 8 cores.
   * - C1
     - The output servo is a second loop that no testbench opened, and a further pole could make
       the outputs oscillate while every row passes.
     - high
     - The servo has one dominant pole at its OTA output. The loop testbench breaks it as well and
       reports the least margin of all the loops.
     - Offset loop phase margin row (servo margin 75.9 to 86.0 degrees over the seven corners).
   * - C2
     - The plan's next-stage load, an NMOS with its source at vss, is cut off at ss_cold, where the
       outputs sit near 0.34 V, so the benches load the buffer with an off gate.
     - medium
     - The testbenches load each output with a PMOS input, which conducts over the outputs'
       common mode of 0.38 V (ss_cold) to 0.70 V (ff_hot). The datasheet states that range for
       every corner.
     - The ac testbench prints out_cm_v at every corner. A hand run at ss_cold on the first circuit,
       with the gates at the outputs' 0.43 V, gave about 1 uA in the NMOS load and 62 uA in the
       PMOS input.
   * - 10
     - Equation 5.4 overestimates the cancelling inductance. Fitted to the L = 0 rows of the
       thesis's tables 5.1 to 5.3, its own stage needs 1.8, 3.25 and 4.5 nH, where equation 5.4
       gives 5.0, 8.6 and 12.1 nH.
     - high
     - Each spiral is solved from the exact condition on the chain model: the stage's
       left-half-plane feedback zero meets the lowest real pole that it reaches, with the
       spiral's own parasitics set at every l. Equation 5.4 is printed beside it as the first
       estimate (8.95 nH for stage 1 at tt, against 3.91 nH exact, which stage 1 uses). The case
       held.
     - test_exact_condition_on_the_thesis_stage fits the stage to the tables' poles and finds
       1.69, 3.11 and 4.52 nH (within 10 %), with equation 5.4 at 4.98, 8.56 and 12.14 nH. The
       pole-zero fit to the ngspice response at every corner in doc/inductors.md.
   * - 11
     - With every spiral derived, the gain split of the first circuit is out of reach.
     - high
     - The chain model reports the largest transimpedance with every spiral derived at 4.4 GHz
       (doc/inductors.md, 32.7 dBOhm at tt), and the chain search with every spiral derived
       (`--derive all`) reached 40.3 dBOhm at its worst corner, ss_hot
       (`python3 tools/chain_search.py tools/heavy_feedback_sizing.json 15
       build/feasibility_all.json --derive all --locked --workers 6 --seed 1 --step 0.15` on
       c013af7). The case held, so only stage 1 carries a derived spiral, stages 2 and 3 run at
       light feedback for gain, and the gap is listed in signoff/pending. The spiral order is
       chosen by the model for each stage (spiral from fb to the input for all three).
     - The chain model's report in doc/inductors.md. The transimpedance row.
   * - 12
     - Rf1's own corner is larger than a symmetric spread budget allows, and resistors alone move
       the chain about 4.3 dB.
     - high
     - Each feedback resistor is 15 % rsil and 85 % rppd, the loads' family, so the chain's ratios
       cancel their corners. The stage devices are held at a density set by a constant-gm cell
       built from a copy of the stage device against an rppd like the loads. The chain search
       scores the least transimpedance over the corners, so tt lands where the worst corner
       needs it (57.7 dBOhm). Two crossings where the first circuit missed
       (ff_hot_1v08, ss_cold_bcs) are corners of signoff/seitia.toml. The transimpedance spans
       55.2 to 60.0 dBOhm over the seven corners, against 44.8 to 58.0 dBOhm in the first
       circuit.
     - The transimpedance row at seven corners. doc/sensitivity.md (each family moved alone) and
       doc/crossings.md.
   * - 13
     - A PMOS bleed from the beta-multiplier adds no gm at the slow corners and costs noise.
     - high
     - The bias is a constant-gm cell of a stage-device copy against an rppd, and two servos
       hold the bleeds at d1 and d2 so that each stage drain sits at that cell's density. The
       noise is 1.73 uA at worst (ff_hot_1v08). Both servos are opened in the loop testbench
       (83 degrees or more wherever they regulate) and start from 0 V in the startup testbench
       with the whole front end. The case held for the plan's bleed; the design uses the
       review's fix.
     - The noise and bandwidth rows at seven corners. The loop and startup rows. The planted
       fault servo_hold_cap_small, which the loop row fails (17 degrees at tt).
   * - 14
     - More gain brings more supply gain and a faster offset loop.
     - high
     - The supply gain is -29.0 dB at worst (ss_cold, sample 2 of 10), which with 57.75 dBOhm
       there is -86.8 dB(A/V) referred to the input, inside the -81.5 dB(A/V) budget at every
       corner. The offset loop's crossing rose to 348 kHz at the ff_cold ceiling, with the
       low-pass 2.3 times above it. The OTA's degeneration has not been rescaled with the gain,
       so the plan's 50 to 200 kHz window and its factor of three are listed in signoff/pending.
       The case held.
     - The supply row over ten samples at five corners. The loop row at seven corners.
   * - 15
     - Extraction would drop the wire loads of the spiral nets, and the floor plan ran inp past d3.
     - high
     - The 10 fF loads on every net that leaves the core sit in seitia_open. Each chain runs along
       the axis from inp to d3, each stage's spiral pins sit beside it at the outer edge, and inp
       and f1 run between vss lines. The extracted coupling from d3m to inp is 0 fF. The extracted
       core misses the bandwidth row (3.59 GHz at ss_hot, 5.22 GHz on the schematic), mostly not
       from wiring: the extraction
       writes each finger as a device of its own, and the kit's model gives a single finger more
       gate fringe than a many-finger instance. The case held, and its cost was larger than it
       predicted.
     - The bandwidth row on the extracted core (listed in signoff/pending). `make coupling`
       prints coupling_d3m_inp_ff. signoff/seitia_core.toml judges DRC, LVS and extraction.

The design has changed the plan in places that no independent review has seen: the spiral's
orientation, the feedback resistor's mix, the PMOS next-stage load, the open top level for the
loop testbench, the stage servos' dividers and the sizing against the extraction's estimates.
Each has a note in doc/notes/.
