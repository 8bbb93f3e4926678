# Planted fault rb_narrow not caught after the compression ladder

## Failure

The first CI run with the model's output limit (revision 0ee871a) ended in SIGNOFF FAIL on the
faults check: with rb_narrow the model bench exited 1 at every corner ("the gain changes by no more
than 0.00775 dB up to -2 dBm"), so model_own_gain_2440 gave no value and the fault counted as not
caught, although the design is far off (about 1 mA of bias).

## Cause

The bench read the input 1 dB compression point from the model's level ladder and failed when the
gain did not fall by 1 dB up to the ladder's top at -2 dBm. A starved amplifier has a gain of a few
dB at 2.44 GHz and never compresses that far, so a figure that no row reads stopped the bench.

## Fix

A ladder that does not reach -1 dB is a result, not a failure: the bench prints
model_p1db_BAND_above_dbm with the ladder's top and writes no compression point to
model_compression.json for that band. Garbled or falling ladders still fail. On the rb_narrow
extracted core at tt the bench now runs through: model_gain_2440_db is 5.64 dB against the
transistors' 5.65 dB (the row's limit is 10 dB), and the 915 MHz point is -6.7 dBm (the model bench
run by hand on the fault's run folder of that CI run, with the sign-off's start-up file).
