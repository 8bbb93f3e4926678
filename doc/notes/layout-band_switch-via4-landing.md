# via4 of the blocking capacitors' sheets

## Failure

The first draw of band_switch put a via4 patch in the middle of each MIM unit's top plate, under the metal5 sheet that joins the units of one capacitor. Magic's DRC refused every patch: "This layer can't abut or partially overlap between subcells" and "Can't overlap those layers".

## Cause

The kit's cap_mim_m3_1 cell covers the whole top plate with via3 contacts. A via4 in the parent over a via3 in the subcell is a stacked contact across the hierarchy, which Magic does not allow.

## Fix

Each top plate is carried up on metal4 into a landing just above the unit, clear of the kit cell, and the via4 row sits there. The row pitch grew from 31.6 to 33.4 um to fit the landing and keep 1.6 um of metal5 between the two capacitors' sheets. The band is 104.6 um high.
