# RB fault needs its wiring redrawn

## Failure

Swapping only the generator of RB in the bias_gm layout script, from res_high_po_2p85 to
res_high_po_0p69, does not give a working layout. The three strips of the narrower device sit
1.17 um apart instead of 3.33 um, so the outer two of the three via1 on the top end of RB (at x
39.6 and 41.4 um) land on the top contacts of the dummies, which are tied to VSS, and the m1
straps that tie the dummies to VSS stand about 3 um clear of their contacts. This was read from
the generated cells of both devices, not built.

## Cause

The wiring around RB is placed by fixed coordinates taken from the 2.85 um strips.

## Fix

The planted fault rb_narrow redraws the metal around the strips for the 0.69 um device: the bottom
bar and the dummy straps at the new contact edges, and two via1 stacked on the centre strip under
a short met2 stub to the RBTOP bar. The patched core passes DRC and LVS, so the fault shows in the
figures (7.97 dB of gain at 2.44 GHz and 1.01 mA at tt, ac bench on the extracted core), not as a
broken layout.
