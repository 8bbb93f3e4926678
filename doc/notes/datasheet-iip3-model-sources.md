# IIP3 check of an older model accepted

## Failure

With the model's output limit in the work tree, `make datasheet` would still have read
doc/results/iip3-check.md of 57e180b as a record of the same design: the sign-off run's listed
inputs (bench decks, netlists, the GDS, the match values) were alike at both revisions, while
the model column of that record came from the unbounded cubic.

## Cause

A command bench lists none of its Python or Verilog-A among the run's inputs, so the digests of the
inputs cannot tell two models apart.

## Fix

A record of an earlier revision is read only when model/guestband_lna.va and guestband/model.py
are also alike at the record's revision and the run's. The test commits a change to each of them
after the record and finds the record left out.
