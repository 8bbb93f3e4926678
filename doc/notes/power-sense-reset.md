# Timing trigger that does not re-arm after a short reset

## Failure

The sizing first chosen for MSENSE (feedback PMOS MSENSE3 at L 0.15) falls back only when ITM drops below 32 mV at ss_cold and 60 to 78 mV at the other corners, as a slow-ramp sweep of the trigger showed. A low pulse on EN that just passes the deglitch holds SLEEP high for about 2.3 ns at ff_hot. If MRESET leaves C2 above the falling threshold in that time, TIMING_LOW stays low and the next wake gives no FC pulse at all. This was found in the sweep, before any transient failed.

## Cause

The weak PMOS stack (0.42/1) that puts the rising threshold near 0.8 V must pull the output up on the falling edge, while MSENSE3 drains the middle node of that stack to VSS. The output only returns high once ITM is close to VSS.

## Fix

MSET (PMOS 1/0.25, gate on AWAKE) pulls TIMING_LOW high whenever the cell is asleep, so every wake starts in the state for an empty C2, whatever voltage C2 reached. MSENSE3 is now L 0.25, which raises the falling threshold to 0.13 to 0.31 V, and MSET keeps the pulse independent of it. After a low pulse just longer than the rejected width, ITM reached VSS and a whole FC pulse followed at every corner.
