# Peak time on a notched pulse top

## What failed

With stage 1's spiral at 3.55 nH, 0.91 of its exact value (commit fd37bcd), `signoff run
signoff/seitia.toml` gave a peak-time difference of 467.5 ps between the 10 uA and 50 uA pulses at
ss_cold_bcs, against 50 ps; the other six corners gave 1.25 ps or less. With 3.59 nH (commit
c013af7) the row read 1.53 ps at worst. Normalised to their peaks, the two waveforms of the fd37bcd
run differ by at most 0.3 % to 0.8 % of the peak at each corner.

## Cause

The pulse top rises to a first crest 220 to 280 ps after the input starts, dips to 0.93 to 0.94 of
the peak 20 to 80 ps later and creeps back to the settled top over about 250 ps (fd37bcd run, at five
of the seven corners). The peak time is the centre of the span around the largest sample in which the
output stays within 5 % of the peak (pulse-peak-plateau.md). The dip falls just past that 5 %, so the
span is either the first crest alone or the settled top, about 470 ps apart. At ss_cold_bcs the crest
and the settled top were equal within 0.1 %, and which one was the larger differed between the two
amplitudes. A sweep of stage 1's spiral from 3.30 nH to 3.91 nH (`signoff sim` of the pulse testbench
on copies of fd37bcd at ss_cold_bcs and ff_cold) moved the crest by about 0.65 % of the peak per
0.1 nH against the settled top, crossing it near 3.55 nH at ss_cold_bcs and near 3.47 nH at ff_cold.

The spiral sat on that crossing because the damping rule judged the chain model's step, which rings
far more than the whole front end's (damping-rule.md).

## Fix

The damping rule now judges the whole front end, which keeps stage 1's spiral at its exact 3.91 nH.
In `signoff run signoff/seitia.toml` on commit 1f7b9ee the crest stands 0.40 % to 2.92 % above the
settled top at ff_cold, ff_hot, ff_hot_1v08 and ss_cold_bcs, and 2.70 % to 6.66 % below it at tt,
ss_cold and ss_hot, for both amplitudes, against about 0.15 % between the amplitudes. The peak-time
difference is 1.05 ps at worst (ss_cold_bcs), and the bandwidth rose as well (3.59 GHz at ss_hot,
4.30 GHz at ss_cold). The crest still crosses the settled top somewhere between the tt and the fast
corners, where the peak time of a flat-topped pulse can again jump; no corner of the configuration
sits there.
