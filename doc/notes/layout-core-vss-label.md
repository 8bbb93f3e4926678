# VSS pin of the core's abstract

## Failure

The first LEF of the core (Magic's `lef write -hide` of the GDS as read back) passed the sign-off, but its VSS pin covered only x 41.6 to 223.6 um of the bottom strap. Magic printed "Adjusting size of label VSS" while drawing the core.

## Cause

The label lay on metal2 that belonged to the leaves' straps and to the top cell's joins in the gaps, and the new VSS stack for band_switch put a via2 over the load's via1 inside the label. Magic trimmed the label to the part it could keep.

## Fix

The top cell paints the whole strap (x 0 to 291.075 um, y 0 to 2 um) in metal2 under the label, and the VSS stack for band_switch sits in the upper part of the load's strap (y 2.1 to 2.9 um), outside the label. The VSS pin now spans the whole strap.
