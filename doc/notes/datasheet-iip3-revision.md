# Datasheet and the IIP3 check of another revision

## Failure

`make datasheet` run on a commit that changed only the README and doc/results named the sign-off
run's revision as that new commit, and then reported that `make iip3-check` was not run at this
revision, although doc/results/iip3-check.md had been made at the revision of the sign-off run.

## Cause

The datasheet takes the sign-off run's revision as the newest commit whose files equal the run's
listed inputs, which a documents-only commit keeps. The IIP3 table is accepted only when its
revision equals that one.

## Fix

The datasheet is made in a clone at the sign-off run's own revision, with doc/results/iip3-check.md
of the same revision copied in, and its output is committed afterwards. Both then name 03eceab. The
check itself stays strict.
