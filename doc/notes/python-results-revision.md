# Results table naming the revision it ended at

## Failure

The first `make crossings` would have named the revision that was checked out when its hour-long run
ended, not the one it ran on. A commit made while it ran would have been named, with the tree dirty.

## Cause

guestband/results.py asked git for the revision when it wrote the table, after the run.

## Fix

The revision is taken when the run starts and passed to the table writer. The crossings run was
stopped and started again on a clean tree.
