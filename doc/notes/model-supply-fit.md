# Model supply fit

## What failed

The supply path was first fitted with one high-pass, a real zero and two real poles, on the
complex ratio with magnitude and phase weighted alike, from 100 kHz to 10 GHz. It met the fit's
acceptance (3 dB at worst and 0.5 dB at the largest gain, 1 MHz to 1 GHz) at tt and ss_cold only.
A second path for the offset loop's low-frequency coupling, and then a band-pass in its place,
still missed at ss_hot and ss_cold_bcs by up to 2.2 dB at the largest gain. The largest gain sits
at 1 MHz, where the offset-loop path hands over to the mismatch path and their phases turn fast,
and the phase residual pulled the fit away from the magnitude there. A complex pole pair for the
rise near 3 GHz fitted worse.

## Fix

The fit now follows the magnitude and weights the phase by 0.1, weights 1 MHz to 1 GHz three
times over the band edges, stops at 3 GHz, and keeps the high-pass corner above 1 kHz so that no
DC passes from vdd. In `signoff sim signoff/seitia.toml model` (every corner, on the code of
commit 43e331d) every corner meets the acceptance. The largest gain is within 0.4 dB, and the gain
is within 0.8 dB of the transistors' from 1 MHz to 1 GHz. From 1 GHz to 3 GHz the model is off by
1.2 dB (tt) to 6.5 dB (ss_cold_bcs), because the rise near 3 GHz is not modelled.

After the offset loop was rescaled, the signoff run on commit 71faa7a found the fit 0.9 dB off at
the largest gain at ss_cold_bcs, although it was within 0.9 dB everywhere in the band. Both paths
are now scaled after the shape fit so that the model's largest gain from 1 MHz to 1 GHz equals the
transistors', and the 3 dB acceptance over the band still applies.

## A notch at the band edge

On commit 0701d66 the fit failed at ff_hot, 6.18 dB off at worst against the 3 dB acceptance
(`signoff run signoff/seitia.toml`). The worst of the ten samples there (sample 8) has a notch of
-64 dB at 1 GHz, where the common and mismatch paths cancel, and rises to -38 dB at 3 GHz. The
model cannot follow that rise, and fitting up to 3 GHz pulled it 5 dB above the notch. The fit now
stops at 1.2 GHz, just above the acceptance band, which is unchanged. Refitted from the same run's
data, sample 8 is 2.2 dB off at worst and the other nine samples 0.3 to 1.2 dB.
