# VB overshoot with the cascode gate on the VCAS generator

## Failure

The first cascoded replica took the gate of MR2 from the VCAS generator node (IVC). After the enable edge NA rose to 0.87 V against a final 0.735 V, and M1 under M2 peaked at 5.4 mA against 4.2 mA at tt. The bypass of Rfeed passed the overshoot straight to Cc.

## Cause

While FC is high the generator node is joined to CV, so it rises at IVC over about 2.7 pF, more slowly than VB rises at IREP over Cc. Until the cascode gate is up, MR1 cannot take IREP, and IREP charges VB past its final value.

## Fix

MR2 takes its gate from IREP through RX, so its gate is always IREP times RX above VB and it conducts as soon as current arrives. VB and NA now rise monotonically. The peak of NA is within 0.2 mV of its end value at every corner.
