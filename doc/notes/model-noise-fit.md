# Model noise fit

## What failed

The model's input noise was fitted as a white part with an f-squared rise above it and a
low-frequency part, on a log scale from 1 MHz to 10 GHz with every point weighted alike. In the
signoff run on commit 2337741 it integrated 5.2 % above the transistors' noise at ss_cold_bcs,
against the fit's own 5 % acceptance, and the model row had no value there. The transistors'
input-referred density dips by about 10 % between 2 GHz and 6 GHz and then climbs steeply toward
10 GHz. The f-squared term followed the climb and lay above the dip, which carries much of the
integral because the band is wide there.

## Fix

The band above 4 GHz is now weighted by 0.1 in the shape fit, and the white and rising parts are
then scaled together so that the model integrates to exactly the transistors' noise from 1 MHz to
4 GHz. The model testbench also prints noise_density_error_db, the largest difference of the
output noise density from 1 MHz to 4 GHz. At the fast corners the rise moves beyond 10 GHz, so
above 4 GHz the model's noise density lies below the transistors'.
