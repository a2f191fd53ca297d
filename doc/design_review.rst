Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second set of cases
was raised later from the plan and the specification. The table keeps each finding with its failing
case, its severity, what the design does about it and the test or run that covers it. Runs named
here are `signoff run signoff/seitia.toml` on commit b087fb6 unless stated otherwise.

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
   * - 10
     - The output servo is a second loop that no testbench opened, and a further pole could make
       the outputs oscillate while every row passes.
     - high
     - The servo has one dominant pole (7.4 pF at its OTA output), 9 to 20 times below its sense and
       gate poles. The loop testbench breaks it as well and reports the lesser margin of the two loops.
     - Offset loop phase margin row (servo margin 78 to 86 degrees over the corners).
   * - 11
     - The plan's next-stage load, an NMOS with its source at vss, is cut off at ss_cold, where the
       outputs sit near 0.34 V, so the benches load the buffer with an off gate.
     - medium
     - The testbenches load each output with a PMOS input, which conducts from 0.43 V to 0.70 V of
       output common mode. The datasheet states that range for every corner.
     - The ac testbench prints out_cm_v at every corner. A hand run at ss_cold with the gates at the
       outputs' 0.43 V gave about 1 uA in the NMOS load and 62 uA in the PMOS input.

Rows 10 and 11 held for the plan. Case 11 was shown by the hand run above. Case 10 was answered by
the design of the servo before any run could show an oscillation, and the loop testbench now shows
the servo's margin at every corner.

The design has since changed the plan in four places that no independent review has seen: the
spiral's orientation, the rsil and rhigh feedback resistor, the PMOS next-stage load and the open
top level for the loop testbench. Each has a note in doc/notes/.
