# FC route coupled into NA

## Failure

The wake bench at ss_cold showed the drain current dropping by 4.3% in one step when FC fell, and
recovering with about 40 ns, which alone pushed the settle time past the end of the pulse. Before
band_switch the step was under 1.5%.

## Cause

FC was taken to band_switch on metal4 at y = 60 um, 1.4 um below the NA strap that joins the top
plates of Cc along the bottom edge of match_caps, for about 95 um. Extraction gave 6.3 fF from NA to
FC, 2.4 fF from NG to FC and 0.8 fF from NB to FC, against 0.5 fF from NA before. A 1.62 V edge
through 6.3 fF puts 10 fC into NA. An edited copy of the extracted netlist without those three
capacitors gave a step of 1.4%, the part left by MF1 and its dummy MF4.

## Fix

The run now goes on metal2 at y = 60 um, two layers below the strap, and up to band_switch on
metal4 at its right edge. NA to FC fell to 2.9 fF and NG to FC to 1.7 fF.
