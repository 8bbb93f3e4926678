# Substrate taps inside the bias pair array

## Failure

The first bias_gm layout had a single p+ guard ring around the whole NMOS side. Magic's full rules then reported 19 violations of LU.2 (n-diffusion farther than 15 um from a p-tap) in the middle row of the MN1 and MN2 array. KLayout's deck passed the same layout, since it does not check this rule.

## Cause

The 3 by 3 array with its frame of dummies is about 23 um wide and 31 um tall. Its centre lies at least 17 um from the outer ring.

## Fix

A second p+ ring runs just outside the dummy frame, 0.4 um from the dummy diffusion, and shares its top side with the outer ring. Every channel of the array is now within 12 um of a tap. Any leaf with an NMOS block wider than about 30 um needs taps inside it for the same reason.
