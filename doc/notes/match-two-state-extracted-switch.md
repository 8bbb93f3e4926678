# Extracted core with band_switch fails the match in both BAND states

## Failure

The first extraction of the core with band_switch placed above match_caps gave, with Lg, L1 and Ls
solved for both states and Cc and C1 as drawn, S11 of -22.0 dB at 915 MHz but -8.9 dB at
2.44 GHz with BAND low (-8.4 dB over the MIM spread), and -9.5 to -10.4 dB from 1559 to 1606 MHz
with BAND high. The schematic core with the same switch gives -19.6 and -21.2 dB with BAND low and
-13.9 to -16.6 dB with BAND high. The solve with Cc and C1 free ended on its range (Cc 10.9 pF,
C1 0.58 pF) and still left -11.8 dB over the spread at 915 MHz and -8.4 dB at 1606 MHz.

## Cause

The extracted core puts 287 fF from NB and 603 fF from NG to ground with BAND low at 2.44 GHz,
against 68 fF and 333 fF in the schematic. The schematic MIM has no bottom plate: in the layout
the met3 bottom plates of CBA and CBB load SA and SB with 163 and 166 fF to VSS, which NB and NG
see almost whole through the 20 pF blocking capacitors, and the wiring adds 47 fF on NB and 80 fF
on NG. NB swings about three times the incident voltage at 2.44 GHz, so its share costs the most.

## What the match needs

Taking the added capacitance back out of the extracted admittance in steps shows the margin. With
half of it (110 fF on NB, 135 fF on NG) gone, the solve gives -13.6 dB at 2.44 GHz, still short of
-15 dB. With three quarters gone, it gives -18.1 and -17.7 dB with BAND low (-14.8 dB over the
spread) and at worst -12.7 dB with BAND high (-11.9 dB over the spread), which the routine
accepts. The fix (smaller blocking MIMs, a narrower switch and C1 at 22 um) is in the note on
the bottom plates of the blocking MIMs.
