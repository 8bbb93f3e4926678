# The noise spectrum plot was not named noise1

## Symptom

The model bench's transistor deck failed with "no such plot named noise1" after its .noise run, although the sweep bench uses the same `setplot noise1`.

## Cause

In ngspice 45 the number of a noise plot depends on the analyses run before it in the same deck. After two ac runs the spectrum came out as noise2 and the integrated noise as noise3.

## Fix

Both decks of the model bench run .noise straight after the operating point, before any ac run, where the spectrum is noise1. A deck comment says so. A missing noise file still fails the bench.
