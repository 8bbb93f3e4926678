# Two-state solve with Cc free asked for a 2.2 nF Cc

## Symptom

The first run of the two-state solve with Cc and C1 free on the schematic core stopped with
"MIM target 2.2e-09 F needs more than 100 copies". The solve with Cc and C1 as drawn had worked
(Lg 9.35 nH, L1 11.94 nH, Ls 0.705 nH).

## Cause

Cc is in series with the input, so a larger Cc only takes reactance out of the network, and the
least squares on the nominal reflections kept growing it towards a short. Nothing in the residual
holds Cc to a drawable size. With the coils unbounded, a survey of redrawn values also returned
Ls = 403 nH (the clip of the search) for Cc at twice and C1 at half the drawn values.

## Fix

The free solve keeps Cc and C1 within 0.5 to 2 times the drawn values, runs bounded, drops a fit
with a coil on the bounds of the search, and names a capacitor that ends on its range. On the
schematic core it asks for Cc at the top of the range (10.9 pF) and C1 at 0.88 pF. Both figures
are a statement about the nominal S11 alone: a larger Cc narrows the spread margin at 2.44 GHz
(-14.1 dB against -15.3 dB as drawn), and the smaller C1 moves the tank back towards 1.6 GHz,
which the note on the nominal-null match shows to cost noise at 2.44 GHz. They are reported for
a redraw, not written as the match.
