# A loop variable in a wrdata file name was not expanded

## Symptom

The first transistor deck of the model bench wrote one file named `tran_large_` and printed "Error: &level.txt: no such variable" for each level of its `foreach` loop.

## Cause

In `wrdata tran_large_$&level.txt`, ngspice 45 reads the whole `level.txt` after `$&` as the name of the vector.

## Fix

The decks are written by guestband/model.py, so the loop is unrolled in Python. There is one `alter`, `tran` and `wrdata` per level, and each file name is written out. `run_ngspice` fails the bench on any "Error" line in the log, so a file that is not written is caught there and never read stale.
