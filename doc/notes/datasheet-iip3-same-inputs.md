# IIP3 check left out after a documents-only commit

## Failure

`make datasheet` on the commit that recorded the README results and doc/results after the CI run at
57e180b reported that `make iip3-check` was not run at this revision, although
doc/results/iip3-check.md had been made at 57e180b in a clean clone. The way round it in the note on
the IIP3 check of another revision (a clone at the run's revision with the newer record copied in)
leaves uncommitted edits in that clone, which the datasheet then states.

## Cause

The sign-off run is named by the newest commit whose files equal its listed inputs, here the
documents-only commit, and the record was accepted only when its revision was that same commit.

## Fix

The record is also accepted when the run's listed inputs at the record's revision have the digests
that the run lists, so both are of the same design as far as the run's inputs tell. A test commits
a documents-only change after the record's revision and reads the record with the run's inputs, and
leaves it out with other digests.
