# Low-gain mode: the split works, its switches do not fit

## What was asked

A static pin glo that lowers the transimpedance by 20 +- 2 dB down to DC, keeps at least 4 GHz and at
most 2 dB of peaking, holds a 1 ns pulse of 1 mA within 1 dB of linear and the peak times of 50 uA
and 1 mA within 50 ps, keeps the supply rejection and the offset loop's margin, and settles after a
toggle within 2 us, at every corner on the extracted core, while the default mode keeps every
binding row and every mismatch row. The plan's form: switched resistors between nodes that the
loops hold at one DC level, starting at stage 1 (the plan's design review, findings 16 to 18).

## What was found

Every figure below is from `make low-gain` (tools/low_gain.py). Its report, doc/low-gain.md, names
the commit that it ran on. It adds the split to a copy of the project at the top level, beside the
extracted core, in two forms: ideal switches, and transmission gates of sg13_lv devices.

**The split reaches most rows with ideal switches.** R1 = 250 ohm from d1 to the input of each chain
(in parallel with stage 1's feedback) and R2 = 50 ohm between d2m and d2r (a differential shunt at
stage 3's gates) give these figures at the seven corners:

- a step of 18.60 to 21.47 dB below high gain at 100 MHz, within 0.6 dB of that at 1 and 10 MHz;
- 6.24 to 7.80 GHz, with at most 1.94 dB of peaking;
- a 1 mA pulse within 1 dB of linear at five corners (-0.29 to +0.78 dB), but -1.47 dB at ff_cold
  and +1.07 dB at ss_cold_bcs;
- peak times of 50 uA and 1 mA 2 to 25 ps apart, except at ss_cold (61 ps) and ss_hot (59 ps);
- supply to output of -42.96 to -47.72 dB.

d1 moves by 70 to 74 mV at 1 mA. Stage 2's least drain current during the pulse is 1.17 mA at tt
and 0.72 mA at ss_cold, against 0.44 mA and 0.15 mA in high gain. So stage 2 takes more than the
50 mV that finding 17 estimated.

The offset loop does not keep its crossing. Its gain at 1 Hz falls with the chain's, from 20.2 to
27.1 dB in high gain to -2.4 to 8.2 dB in low gain. Its margins in the dark, with ambient and at the
ceiling rise to 104 to 157 degrees at six corners. At ss_hot it has no crossing, and at every corner
it would leave most of an ambient step uncancelled. Its OTA's transconductance would have to switch
with glo, as the plan says.

The high-gain chain is already within 1 dB up to 467 to 559 uA at five corners (299 uA at ff_cold),
so the plan's 100 to 200 uA for it is low. At ss_cold_bcs the error passes 1 dB near 140 uA and comes
back, and the report gives 140 uA there.

**The switches cannot be carried.** The switch deck runs 10 um sg13_lv devices at every corner: an
NMOS gated from vdd at a 0.5 V node, and a PMOS gated from vss at a 0.6 V node with its well at vdd.
At ss_cold (vdd 1.08 V) it gives 34.6 kOhm um for the NMOS and 79.9 kOhm um for the PMOS, 24.2 kOhm
um for a gate of both, and 0.62 fF per um on each terminal of a device that is off. At ss_cold the
gate's Ron times the capacitance that its two devices put on one node is 30 ps, against 1.6 to
3.4 ps at the tt and ff corners, and Ron spreads 18 times over the corners. Each gate is sized for a quarter of its resistor
at ss_cold, so that Ron does not move the 20 +- 2 dB step. That takes 387 um of each device for R1
and 1933 um for R2, some 0.5 pF on d1 and on the input (through R1) and 2.4 pF on d2. With those gates
present and open, the high-gain bandwidth at ss_hot is 0.505 to 0.522 GHz over 20 samples, against
4.011 to 4.375 GHz without them. Low gain reaches 0.38 to 0.50 GHz.

The chain has no such room. Over mismatch, the least sample at ss_hot has 0.011 GHz of bandwidth
margin. That margin holds about 1.5 fF on the input, d2 or an output, 10 fF on d1, or 0.5 fF on d3
(doc/notes/chain-gain-bandwidth.md, Margin for the modes).

## Attempts

1. **The plan's split, switched by transmission gates** (`make low-gain`, switched form). With the
   gates sized for the step at ss_cold, the bandwidth is 0.52 to 0.68 GHz in high gain and 0.38 to
   0.50 GHz in low gain over the corners. Narrower gates put Ron, which spreads 18 times over the
   corners, into the step.
2. **A chain resized to carry the switches** (the previous issue's chain search with the modes'
   budget of 100 fF on d1 and d2 and 50 fF on d3). It reached at best 2.81 GHz at 49.6 dBOhm on the
   search's estimate, against 4.4 GHz and 56.3 dBOhm. The gates that the split needs put about 5 times
   that budget on d1 and 24 times on d2, and the budget leaves the input none.
3. **A split with no switch on a signal node** (analysis, no run):
   - Current steering at stage 2. Half of each stage 2 device sends its current through a cascode
     pair either to its own drain or to the other chain's. This keeps the DC currents, and d2's
     capacitance is about unchanged with cascodes half as wide. But d1 carries the signal in the
     main chain alone, so after the steering both chains' d2 swing by about half of the high-gain
     swing, in the same direction. The differential gain falls by the ratio of the halves, but no
     node's swing does, and stage 3 and d3 clip where they do in high gain. The linear range stays
     at the high-gain 0.3 to 0.56 mA.
   - Switches at the stage devices' sources, which sit at vss, where an NMOS has the full gate
     drive. Degeneration by a resistor that the switch shorts in high gain needs the switch under
     about 1 % of 1/gm2, about 0.1 ohm (some millimetres of width), or it costs high-gain
     transimpedance. In low gain the resistor carries stage 2's 2 to 3 mA. The source then rises by
     tens of millivolts and moves stage 2's current and its servo, whose crossing of 10 to
     200 kHz (the plan's figure) cannot settle within the 2 us of the toggle row.
   - Diverting the input current into a common-base device at inp. A 1 dB split at 1 mA needs a
     bias of several milliamps, and the device's emitter junction puts about 10 fF on the input.

## Where this leaves the mode

No low-gain mode is built, and no pin glo is added: one that meets its rows would spend the default
mode's bandwidth several times over. The ideal split shows that the chain itself can take 1 mA
within about 1 dB in low gain, so what is missing is a switch whose Ron times Coff is well under 1 ps
at ss_cold on a 0.5 to 0.6 V node, and an offset loop whose gain switches with the chain's. The
switch gates would need a drive well above vdd, or the low-gain path would need its own input, a
question for the chip's plan. signoff/pending keeps each
low-gain item with these figures.
