# Charge from MF1 into NA when FC falls

## Failure

At tt and 1.98 V the current of M1 under M2 dipped by 1.6% when FC fell and recovered with the 50 ns of Rfeed and Cc. The 2% settle time read 203 ns against 121 ns at 1.8 V.

## Cause

MF1 (W 20) releases its channel charge and couples the FC edge through its overlap into NA, a step of about 1.2 mV. With a gm/Id near 15 per volt this is 1.8% of the current of M1.

## Fix

MF4, an NMOS of half the width of MF1 with drain and source on NA and its gate on FCB, takes the same charge back. The settle time at 1.98 V is now 112 ns. The transmission gate on VCAS uses equal widths for the same reason, and the step left on VCAS is under 2 mV at ff_hot.
