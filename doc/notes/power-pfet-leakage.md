# PMOS leakage of the enable drivers at ff_hot

## Failure

The first cut used L 0.15 for every device outside the timing trigger. Enabled, after the pulse, the cell drew 1.29 uA at ff_hot, against 5 nA at tt and 0.1 nA at ss_cold.

## Cause

At ff and 85 C, biased alone with VDS at 1.98 V, an off pfet_01v8 of L 0.15 leaks about 57 nA per um of width, while an L 0.15 nfet leaks about 0.05 nA per um. The driver PMOS that is off in each state (10 um on ENI or ENIB, 5 um on FC or FCB, and the smaller stages) adds up to about 20 um. The leakage falls to 1.4 nA per um at L 0.18 and to 4.5 pA per um at L 0.25.

## Fix

Every PMOS except the two weak sense devices (L 1) is now L 0.25, with the widths raised to keep the edges (24 um on ENI and ENIB, 9 um on FC and FCB). The NMOS stay at L 0.15. At ff_hot the cell now draws 0.65 nA enabled and 0.77 nA asleep.
