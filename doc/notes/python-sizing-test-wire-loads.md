# Sizing test tied to the wire loads

## Failure

After the wire-load estimates were changed for the smaller Cc and the larger C1, the test that the
sizing routine names the C1 to draw failed: it expected W=18.45 and the routine asked for W=17.94.

## Cause

The expected size was a number written into the test, while the routine reads the project's wire
loads, so any change of the estimates broke the test without any fault in the routine.

## Fix

The test solves the same ideal network with the free solve and compares the size it gives, so it
still catches a wrong size or a wrong file name but follows the wire loads.
