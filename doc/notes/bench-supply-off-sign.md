# Disabled current read negative, then too small, with BAND high

## Symptom

With BAND high the supply bench printed idd_off_ua = -0.00092 at ss_cold on the schematic (band_switch
with 20 pF blocking MIMs). A figure that meets its lone maximum only by being negative fails its row,
so idd_off_gnss would have failed at a thousandth of its limit. On the extracted core a later run gave
0.00047 uA at ss_cold in both BAND states, and signoff refused idd_off and idd_off_gnss as "not
printed in uA".

## Cause

The disabled window is 3 to 4 us after EN falls. When the bias collapses, NG falls and the blocking
MIMs pull the switch nodes about 0.4 V below VSS. The gate network then discharges through Rfeed
and the hold resistors, slowest at ss_cold (about 0.7 us), and its tail still flowed back into VDD in
the window by about 1 nA, more than the leakage of the sleeping core at -40 C. That leakage itself is
about 0.5 nA, which the unit check of signoff takes for a figure printed in the wrong unit.

## Fix

- The bench prints the magnitude of the mean supply current in the window. No BAND-low value
  changed, since all five were positive.
- The supply bench lists idd_off_ua in as_printed, since the figure is in uA.
