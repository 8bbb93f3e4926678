# Deglitch too slow at ss_cold

## Failure

In the first cut, with R1 at L 20 (about 21 kohm), the EN to ENI delay at ss_cold was 10.9 ns. With the final devices and R1 still at L 20, the rejected width at ss_cold is 10.7 ns for a high pulse and 10.1 ns for a low one, so a 10 ns pulse on EN is lost at that corner.

## Cause

The RC sits at its high corner at ss_cold (res_high_po about 14% and the MIM about 13% above nominal), and MTRIG switches furthest from mid-supply there (0.68 and 0.28 of VDD). The rejected width then spreads by a factor of about 2.2 from ff_hot to ss_cold, while the window between the 3 ns pulse that must be blocked and the 10 ns pulse that must pass is a factor of 3.3.

Note that the EN to ENI delay reads 0.8 to 1.5 ns more than the rejected width, because the trigger and the drivers delay both edges alike. The width has to be found with pulses, not from the delay.

## Fix

R1 is now L 14.5 (15.4 kohm), which puts the rejected width between 3.7 ns (ff_hot) and 8.3 ns (ss_cold). That leaves a margin of about 1.2 times on both sides.
