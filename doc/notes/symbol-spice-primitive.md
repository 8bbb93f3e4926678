# The guestband_lna symbol netlisted an empty subcircuit

## Symptom

A throw-away schematic that places xschem/guestband_lna.sym produced an empty `.subckt guestband_lna` next to the instance line. With the pins tied only to lab_pin labels, xschem also exited with code 10 and printed nothing.

## Cause

xschem treats a subcircuit symbol without a schematic beside it as a hierarchy level and writes its (empty) body. Why plain labels give exit code 10 was not traced.

## Fix

The symbol carries `spice_primitive=true`, so only the instance line `xNAME VDD VSS EN RFIN RFOUT guestband_lna` is written and the user's deck supplies the subcircuit. The test schematic ties the pins with ipin, opin and iopin, and then netlists with exit 0.
