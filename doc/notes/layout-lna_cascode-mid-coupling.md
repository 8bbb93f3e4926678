# Wiring capacitance on MID

## Failure

With the generator's default contact coverage, every strip of M1 and M2 carries metal1 over its full 5 um. The extracted lna_cascode showed 143 fF between MID and NS and 72 fF between MID and RFOUT, about 250 fF of wiring on MID in all. That capacitance adds directly to the node whose noise matters most at 2.44 GHz.

## Cause

MID strips alternate with NS strips in M1 and with RFOUT strips in M2 at a pitch of 0.48 um, so each MID strip runs beside two other strips in metal1 and local interconnect along its whole length.

## Fix

The generator's via coverage is anchored to one end of the strip: `viadrn +55` puts metal1 over the lower 55% of the outer (NS and RFOUT) strips and `viasrc -40` over the upper 40% of the inner (MID) strips. The NS and RFOUT straps sit in the lower half of each row and the MID strap in the upper part, so no strip needs metal1 where its neighbours have it. The extracted couplings fell to 72 fF (MID to NS) and 36 fF (MID to RFOUT), about 140 fF on MID in all. The lower part of each MID strip and the upper part of each NS strip is joined by local interconnect only. From the sheet resistance of local interconnect (12.8 ohm/sq) we estimate about 0.3 ohm added in series with NS.
