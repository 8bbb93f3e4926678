# Model two-tone levels taken from the cubic alone were too high

## Symptom

At tt the model's two-tone run at 25 and 15 dB below the IIP3 estimate gave an IM3 slope of 3.34 dB/dB, so the slope check failed the bench.

## Cause

The estimate refers the cubic's intercept on the gate-source voltage to the source through the linear network. It leaves out the source coil's feedback on the cubic current, which lowers the products. The model's own two-tone IIP3 was 3.2 dB above the estimate, so the upper level sat only 12 dB under the intercept. At -35, -25 and -15 dBm the products rose 29.6 and 33.4 dB, and they agreed within 0.5 dB between a 5 ps and a 2 ps step and the Gear method.

## Fix

The two levels are 30 and 20 dB under the estimate. The slope is 3.08 at tt and 3.07 at ff_hot_1v62, and the IIP3 is read at the lower level.
