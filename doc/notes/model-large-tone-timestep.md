# The model's transient stopped on a cubic fitted to a hard clip

## Symptom

RL was run with two of its four strips. For that case the model run failed with "Timestep too small" on an inner node of the model at 0.8 ns into a transient. The linear runs before it had finished.

## Cause

The model deck repeated the transistors' single-tone runs at -25 and -15 dBm. The cubic fitted to that circuit's clipping has g3/gm near -85 per V². At the -15 dBm swing the incremental transconductance gm + 3·g3·vgs² turns negative at the peaks, and the transient of the model does not get past that point.

## Fix

Only the transistor deck runs the large single tones (`_runs(..., large=False)` for the model). They fit the cubic and are not needed on the model. The model's own two-tone levels sit 30 and 20 dB under the cubic's intercept, where the slope stays positive.
