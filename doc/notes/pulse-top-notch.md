# Peak time on a notched pulse top

## What failed

With stage 1's spiral at its derived 3.55 nH (commit fd37bcd), `signoff run signoff/seitia.toml`
gave a peak-time difference of 467.5 ps between the 10 uA and 50 uA pulses at ss_cold_bcs, against
50 ps; the other six corners gave 1.25 ps or less. With 3.59 nH (commit c013af7) the row read 1.53 ps
at worst. Normalised to their peaks, the two waveforms of the fd37bcd run differ by at most 0.3 % to
0.8 % of the peak at each corner.

## Cause

At five of the seven corners the pulse top has the same shape (read from the pulse waveforms of the
fd37bcd run): the output rises to a first crest 220 to 280 ps after the input starts, dips to 0.930 to
0.944 of the peak 20 to 80 ps later, and creeps back to within 0.5 % of the peak about 250 ps after the
dip. At ss_hot both amplitudes rise without a dip, and at ss_cold the 10 uA pulse does. The creep
looks like the slow component of the tail after the falling edge (the spiral port shunt, Rsi with
Cox, about 100 ps); that link was not tested on the rising edge.

The peak time is the centre of the span around the largest sample in which the output stays within
5 % of the peak (pulse-peak-plateau.md). The dip falls just past that 5 %, so the span is either the
first crest alone or the settled top, about 470 ps apart. At ss_cold_bcs and ff_cold the crest and
the settled top are equal within 0.1 %, and at ss_cold_bcs the larger of the two differs between the
amplitudes. A 1 % change of the spiral was enough to move that.

## Status

The row is listed in signoff/pending with this figure. The measure is left as it is: it is the gate
that the row has been judged by, and the pulse tops do carry the notch. No design attempt on the notch
has been made yet. The fix belongs in the circuit: a top that rises without a dip, or a crest that
stands clearly above the settled top at every corner.
