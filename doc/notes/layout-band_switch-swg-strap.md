# SWG shorted to the upper VSS strap

## Failure

The first LVS of band_switch alone found SWG merged into VSS: the VSS port carried the gate of MSW and the drains of the second inverter, and the schematic's SWG net had no partner.

## Cause

The SWG track runs on metal2 from the driver down to the gate spine of MSW, and it crossed the upper VSS strap, which was drawn in metal1 and metal2 like the lower one.

## Fix

The upper strap is metal1 alone. It reaches the lower strap through the tap strip at the left edge of the device column, so VSS loses nothing.
