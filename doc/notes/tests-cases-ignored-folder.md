# Test cases under a folder named spec were not committed

## Symptom

The first CI run in a clean clone after the model bench landed failed in `make test`. Both tests of the IIP3-check table read "no such file" for transistor_iip3.json, although they passed in the work tree.

## Cause

The cases sat in tests/cases/results/iip3/spec/, copying the layout of a signoff run folder. .gitignore ignores every folder named spec/, since signoff writes spec/table.md in the project root, so `git add -A` skipped the cases without a word.

## Fix

- `results.iip3_rows` takes the folder of the benches' runs (RUN/spec in use) rather than the run folder, so the cases sit in tests/cases/results/iip3/BENCH/CORNER.
- Before a CI run, `git status --ignored` over tests/ and doc/ is checked to be empty.

## Again, with the datasheet's large-signal cases

The first cases of the datasheet's large-signal section sat in tests/cases/datasheet/large/spec/,
again a folder that .gitignore drops. They were found with `git check-ignore` before any commit and
moved to tests/cases/datasheet/large/BENCH/CORNER. `datasheet.large_text` takes the folder of the
bench runs (RUN/spec) for the same reason as `results.iip3_rows`.
