# Single-point sweeps in the ac bench

## Symptom

The first ac bench with the 868 MHz, 1575.42 MHz and 2.38 GHz points stopped with "indexing a
scalar (rfout)" and then with "vector gain_868_db is not available".

## Cause

`ac lin 1 f f` returns a scalar, so `v(rfout)[0]` is an error. Each sweep also makes a new plot, and
a vector made in an earlier plot is not visible from the next one, so one print at the end found
none of the earlier figures.

## Fix

The centres keep their `ac lin 3` sweep, so their points and figures are unchanged (gain_915_db
27.151962654 dB and the other three equal to the last digit on the schematic at tt). Each added
point has its own `ac lin 1` sweep, read without an index, and its figures are printed before the
next sweep. The noise bench writes each added point to its own pair of files
(noise_out_868.txt and noise_gain_868.txt, and so on), since `ac lin 2` returns one point
(python-ac-lin-two) and a single-point noise run has no integrated plot.
