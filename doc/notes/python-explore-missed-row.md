# A missed row taken for a failed run

## Failure

The first noise-margin sweep stopped at the starting design at ff_hot_1v62 with "signoff sim exited
1", and every later corner of that variant was lost.

## Cause

`signoff sim` exits 1 when a row is missed, and the design did miss nf_2440 there (5.68 dB). The
sweep treated any non-zero exit as a broken run.

## Fix

Exit 1 with the bench's figures printed is a result, which the table records. Exit 2 or more, or no
figures, still fails the variant.
