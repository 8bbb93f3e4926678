# Start-up fault voided the function run instead of failing its row

## Symptom

With the planted fault that leaves the start-up injector out of bias_gm, `signoff run --only faults`
reported that no item of spec:function went from pass to fail. Every run of the function bench had
ended with exit code 1, so the row had no value at all.

## Cause

The function bench compared its drain current in the window with the on-state op and quit with exit
code 1 outside 10%, as the other bias-dependent benches do. A run that exits non-zero gives no figure,
and a voided run is not a caught fault.

## Fix

The function bench prints its bias ratio and says when it lies outside 10%, but goes on, so a dead or
late bias shows as a low gain_min_db and the row fails by its own limit. The other benches keep the
exit code.
