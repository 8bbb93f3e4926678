# IIP3 check timed out under load

## Failure

`make iip3-check` at revision 57e180b gave no result at any corner: every transistor two-tone run
stopped at the 600 s limit of the model bench's ngspice runs.

## Cause

It ran at the same time as `make crossings` and `make spread`, each with six jobs, on the eight cores
of this machine, so each two-tone run had about a third of a core.

## Fix

The check was run again alone, after the crossings had finished. The long runs outside CI are started
one at a time.
