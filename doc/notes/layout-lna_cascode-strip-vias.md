# Via1 on the generator's source and drain strips

## Failure

The first cut of lna_cascode had 1,760 Magic errors of via.5a (metal1 enclosure of via1 under 0.03 um in one direction) and 80 of met2.5, all at the via1 stacks that join the source and drain strips of M1 and M2 to their metal2 straps.

## Cause

The nfet_01v8 generator draws each strip in metal1 only 0.23 um wide, while a via1 is 0.26 um wide. The via sticks out of the strip by 0.015 um on each side, so at its corners there is no metal1 beyond it in either direction. The straps that ended exactly at the outer strips left the same corner bare in metal2.

## Fix

Each via1 gets its own metal1 patch as wide as the via and 0.06 um longer at both ends, and the metal2 straps run to the edge of the device's diffusion. The cell then has no Magic or KLayout error.
