# The cubic fit clamped a device that expands

## Symptom

Replica slips that put M1 near weak inversion (MR1 twelve and twenty-eight times too wide) all gave a model IIP3 near -13 dBm, and the same IIP3 estimate of -14.54 dBm to four digits, although their gain grew by 2.6 to 7.7 dB between -44 and -15 dBm.

## Cause

`fit_cubic` searched g3 only where the cubic moved gm by at most 90% at the largest level, either way. That keeps a compressing cubic's slope positive, but an expanding device in weak inversion gains more than 90%, so the search ended on the bound and the IIP3 came from the bound.

## Fix

The bound on expansion is ten times gm, and the search first scans a grid over both signs before it refines around the best point. The healthy model at tt kept its figures (g3/gm -9.81 per V^2, IIP3 +3.32 dBm), and a test fits a known strong expansion back within 2%.
