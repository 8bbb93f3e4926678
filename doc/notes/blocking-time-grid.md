# Blocking curve runs on different time grids

## Failure

The first model runs of `make blocking` moved a -30 dBm gain change by up to 0.07 dB between two
runs that differed only in the blocker's level near the 1 dB search, and the transistor runs at the
span ends by up to 0.016 dB. The changes were a few hundredths of a dB, so the error was of their
own size.

## Cause

With TMAX at 20 ps ngspice still shortens steps where the truncation error asks for it, so the
reference run and the blocked run sat on different time grids. The linear interpolant of each
record then lost a different part of the wanted tone, and the loss did not cancel in the change.

## Fix

Both decks of guestband/blocking.py set a large trtol, so every step is TMAX and a run and its
reference share one grid. At a 20 ps step the transistor changes then agree with a 10 ps run
within 0.003 dB. The curve starts at 0.7 GHz rather than 0.61 GHz, the lower end of the model's
fit, because a blocker at 0.61 GHz is a quarter of 2.44 GHz and puts its fourth harmonic on the
wanted tone.
