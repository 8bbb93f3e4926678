# Compression at -28 and -22 dBm was too small to fit

## Symptom

The first cubic fit took the 2.44 GHz gain of the transistors at -44, -28 and -22 dBm. At tt the gain fell by only 0.023 dB between -44 and -22 dBm.

## Cause

The amplifier's IIP3 is near +2 dBm, far above the first estimate of -12 dBm in the plan, so at -22 dBm the cubic moves the gain by hundredths of a dB. That is of the order of the difference between two transient runs, and an error of 0.01 dB there moves the fitted g3 by about 40%.

## Fix

The large levels are -25 and -15 dBm, where the gain falls 0.12 dB at tt and 0.21 dB at ff_hot_1v62. The fitted g3/gm moved from -9.66 to -9.76 per V^2 at tt between the two choices, and the model's IIP3 by 0.05 dB.
