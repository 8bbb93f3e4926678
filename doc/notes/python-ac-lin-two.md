# Two-point .ac sweeps return one point

## Symptom

The sizing deck asked for `ac lin 2 915e6 2.44e9` and got a single row at 915 MHz, so there was no 2.44 GHz admittance to read.

## Cause

In ngspice 45 `ac lin 2 f1 f2` gives one frequency for every pair we tried (0.915e9 to 2.44e9, 1e9 to 2e9, 1e9 to 3e9). `ac lin 3` and `ac lin 62 0.915e9 2.44e9` give all their points, the last one exactly on f2. The noise analysis is not affected, since `noise ... lin 2 0.915e9 2.44e9` returns both centres.

## Fix

- The sizing deck runs one single-point `ac lin 1 f f` a band and checks the frequency of every result.
- A bench that indexes `[1]` after a two-point sweep must use `lin 3` (the centres and the midpoint) instead. The noise post-processing reads its gain file by frequency, so the extra midpoint does no harm, and it fails when a centre is missing.
