# VSS port label cut short over stacked vias

## Symptom

Magic printed "Adjusting size of label VSS" while drawing lna_power, and the VSS port came out as a 0.2 um wide label at the left end of the rail instead of the full strap. DRC and LVS still passed, so only the log showed it.

## Cause

The via1 array of the VSS rail ran under the via2 array that ties the MIM bottom plates to the rail. Magic does not keep a metal2 label over the stacked vias and trims it to the plain metal2 it finds at the rail's end. The VDD rail, with via1 alone, kept its full label.

## Fix

The VSS rail keeps via1 in its lower half (y 0.3 to 0.9 um) and the plate via2 in its upper half (y 1.1 to 1.7 um), so no via1 sits under a via2. The VSS label now covers the whole 2 um strap.
