# One-shot too short for the blocking MIMs

## Failure

With band_switch in the core, the wake bench at ss_cold gave a drain-current settle time of
0.61 us (0.21 us before), and the current sat 1.5% low when FC fell at 0.56 us. With FC held high
the current entered its 2% band only 0.53 us after the EN edge, so the one-shot lasted 1.05 times
the charge time, against the rule of at least 1.5 times at ss_cold currents (the note on the bias
cells gives the rule).

## Cause

During the one-shot MFA and MFB hold SA and SB at VSS, so the two 7.3 pF blocking MIMs charge to
the gate bias together with Cc, through MF1 from VB. At ss_cold and 1.62 V, MF1 has 0.82 V of gate
drive with its source near 0.8 V and 0.8 V of source-body bias, so it runs out of drive as NA comes
up, and the tail is set by Rfeed and about 23 pF (probe runs of the wake deck at ss_cold, NA lagging
VB by 15 mV at 0.1 us after VB settled, 1.4 mV at 0.3 us).

## Fix

C2 of lna_power goes from 14.9 to 18.3 um (0.45 to 0.68 pF), moved 0.3 um right so its bottom
plate keeps 1.2 um from the ITM landing. The wake bench at ss_cold then gives a pulse of 0.80 us
against a charge time of 0.53 us (1.51 times), and settle times of 0.82 us (drain current) and
0.81 us (gain) in both BAND states. A wider MF1 was tried in an edited copy of the extracted netlist
(three times the width): it shortens the tail to about 0.35 us, but bias_mirror has no room for the
extra fingers and their dummies.
