# SA to ground from the NG channel

## Failure

With NG dropped straight from CBB to its pad through a 13 um channel in the CBA row, the extracted core had xswitch_sa at 69.9 fF to VSS, 4.2 fF more than with the row whole, although the drop itself was shorter and NG fell from 67 to 52 fF.

## Cause

Splitting the row gave the CBA bottom plates two new 30 um edges facing the channel, and the metal3 strip joining them across it added its own area and edges. The fringe of a metal3 edge to substrate is about 41 aF/um, so the channel cost SA about 2.5 fF in edges and 1.5 fF in the strip.

## Fix

The channel is narrowed to 3 um, with the metal4 drop 0.32 um clear of the bottom-plate contact on its left, so the strip is short and the two plate edges face each other closely. The SA and SB collectors in the device column are trimmed to a band over their hold-resistor node with a stub to the fast-charge drain. SA is now 65.0 fF to VSS and SB 65.7 fF, both below the 65.7 and 67.3 fF of the layout before the compaction.
