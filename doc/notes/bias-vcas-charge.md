# Slow VCAS at ss_cold

## Failure

With IVC at 25 uA, a transmission gate of W 2 (NMOS) and W 4 (PMOS) across RV, and RV at 55 kohm, the current of M1 under M2 took 730 ns at ss_cold and 430 ns at tt to settle within 2% after ENI rose, with FC high for 200 ns.

## Cause

The current of M1 under M2 follows VCAS through the drain voltage of M1 (about 8% for each 0.1 V). At 1.62 V and -40 C neither switch of the gate is well on near 1.1 V, so CV lagged the generator even while FC was high. The generator itself could not charge CV and the gate of M2 within the pulse at 25 uA, and what was left settled through RV and CV with 150 ns.

## Fix

- IVC is 50 uA (two mirror units) and RC was halved, which keeps VCAS near 1.2 V.
- The gate is W 10 for both devices.
- RV is 24 kohm, so the tail after FC falls is 50 ns.
- The start-up injector MN5 is W 2 at L 0.15, which starts the loop about 30 ns sooner.

The settle time is now 254 ns at ss_cold and 121 ns at tt with the same 200 ns FC pulse.
