# Feedback zero that cannot be real

## What failed

With the exact cancellation condition on the chain model, stages 2 and 3 of every chain that
carried their gain had no cancelling spiral at any inductance up to 20 nH. Their feedback zeros stayed
a lightly damped complex pair next to a complex pole, and met no real pole.

## Cause

At the zero the feedback branch, R in series with the spiral's L shunted by its Cs, equals 1/Gm. With
R' = R - 1/Gm that gives R' L Cs s^2 + L s + R' = 0, whose roots are real only while
R' <= sqrt(L / Cs) / 2. The spiral model scales Cs with L (20 fF at 3 nH), so the bound is about
194 ohm at every l. Above it the zero is the spiral's own self-resonance. A stage whose feedback
resistance exceeds roughly 194 ohm plus 1/Gm (about 220 to 230 ohm here) therefore has no spiral
that cancels a pole, whatever its value.

## Fix

None exists within the technique. The chain model states the bound (`largest_real_zero_resistance`)
and its inductor report explains it. A chain in which all three stages stay below it loses its gain,
because cascaded shunt-feedback stages of similar resistance load one another, so the design keeps
stage 1 below the bound with a derived spiral and runs stages 2 and 3 at light feedback. Their spirals
cancel nothing, and the smallest value that the model takes (0.3 nH) is used, which keeps their port
shunts small. The searches that show this are in chain-gain-bandwidth.md, and the open item stands in
signoff/pending under inductor_derivation.
