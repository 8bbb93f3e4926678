# Latch-up distance in the BAND driver

## Failure

With a third inverter drawn to the right of the driver (the planted fault band_extra_inverter), Magic's full rules reported "N-diff distance to P-tap must be < 15.0um (LU.2)" at its nfet. The design itself passed, but its second nfet lay only about 0.6 um inside the same limit.

## Cause

The upper VSS strap under the driver's nfets was plain metal1, so the nearest p-tap was the tap strip at the left edge of the device column.

## Fix

A p-tap strip with contacts now runs under the whole upper strap. It has no via1 above it, since SWG crosses the strap on metal2.
