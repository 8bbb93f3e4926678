# Match on the nominal null, noise figure over the limit at ff_hot_1v62

## Failure

With Cc at five 30 um squares, C1 at 20 by 20 um, Cex at 6 by 6 um and the match solved for the
nominal null, the noise bench gave 5.68 dB at 2.44 GHz at ff_hot_1v62 (fast, 1.62 V, 85 C, passives
low) on the schematic, over the 5.5 dB limit, and 5.47 dB at ff_hot. S11 at 2.44 GHz was -39 dB at tt
but only -12 to -14 dB at the other corners.

## Cause

The sizing routine accepted a drawn C1 only when it gave S11 under -25 dB at both centres, which
pinned C1 near the free solve (0.77 pF) and the L1 || C1 tank resonance near 1.6 GHz. At 2.44 GHz
the tank must look capacitive, and so close to its resonance L1 carries about 1.5 times the signal
current, so the loss of a Q = 10 coil is counted more than twice. Cex added about 75 fF at the gate,
which lowered fT and raised M1's share. The null itself was narrow, so the MIM spread moved S11 by
25 dB.

## Fix

C1 is drawn at 24 by 24 um (1.17 pF), well above the free solve, so the tank resonates near 1.3 GHz
and its loss at 2.44 GHz falls. Cex is removed and Cc is three squares (5.5 pF), where the solved
match gave the least noise. The routine still solves Lg, L1 and Ls for the drawn C1, and now accepts
a nominal S11 of -15 dB or less at both centres with -10 dB or less over the MIM spread. It gives
-18.5 and -19.0 dB nominal and -13.9 and -15.5 dB worst over the spread. The noise figure at
2.44 GHz fell to 4.14 dB at the worst corner of the lock and 3.46 dB at tt. The attempts that led
here are in the note on the noise margin.
