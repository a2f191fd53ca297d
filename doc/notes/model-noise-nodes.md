# Model noise shaping

## What failed

The first model shaped its input noise on the nodes that carried the noise sources. One node
held `white_noise` beside its own `ddt` term (a Lorentzian for the low-frequency noise), and the
f-squared part was injected as `ddt` of a second noise node. In `.noise` both came out flat: the
low-frequency part kept its DC density at every frequency, and the rising part was missing. The
signal path, written the same way, gave the right AC response.

Small test modules compiled with OpenVAF and run in ngspice 45 showed the rule. A `ddt` term on a
compiled model's internal node is dropped from the noise analysis when no terminal voltage reaches
that node. A shaping node driven by a noise node alone is such a node. The same node with a
1e-30 S tie to a terminal shapes exactly as expected.

## Fix

Each noise node in model/seitia_model.va is tied to inp by 1e-30 S, which moves no result. With
the tie, in a hand ngspice run of the model as committed in 43e331d (not kept), the input-referred
noise from `.noise` matched the density formula of seitia/model_fit.py within 2e-9 relative from
1 MHz to 10 GHz.
