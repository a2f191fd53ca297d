# Noise sweep that stopped short of 4 GHz

## What failed

The noise bench swept `dec 50 1meg 4g`, whose last point lies at 3.98 GHz, and the integration to
4 GHz refused the run.

## Fix

The sweep runs to 5 GHz and the integration stops at 4 GHz by interpolation. The measurement keeps
refusing a sweep that does not span its band.
