# Replica diode against M1 under its cascode

## Failure

With a plain diode-connected replica (MR1 alone, W 25, five fingers, L 0.15) and RB set for 4.2 mA in a copy of M1 with its drain at 1.0 V, the same gate voltage gave only 2.3 mA and 38 mS in M1 under a copy of M2, at tt. The gm target of about 60 mS was missed by a third.

## Cause

M1 at L 0.15 carries about 8% more current for each 0.1 V on its drain. The diode holds MR1 at its own gate voltage (0.73 V), while M1 sits under M2 at about 0.39 V. A drain fixed at 1.0 V hides the problem, since it reads high by the same effect.

## Fix

MR2, a copy of MR1, is placed as a cascode under which MR1 sits, with its gate on IREP. RX (about 3 kohm) between IREP and VB raises that gate by IREP times RX, and the drain of MR1 then follows the drain of M1 within 20 mV at every corner. RB was set again for 4.2 mA under M2. M1 with its drain at 1.0 V now reads 6.9 mA at tt, which is expected and is not the current of the amplifier.
