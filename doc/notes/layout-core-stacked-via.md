# lna_power cut off from VDD in the core

## Failure

The first build of guestband_core passed DRC, but LVS found the n-well, the pfet bodies and the
pfet sources of lna_power on a net of their own (named after a well location), apart from the VDD
port. The leaf passed LVS on its own, and lna_power read back from the core GDS alone was also clean.

## Cause

The VDD stack of the top cell (via2, via3 and via4) sat on the lna_power strap, which carries via1
over its whole length, right above the row of n-tap contacts. In the flattened core read back into
Magic, that place showed via1, via2 and via3 but no li contact of the tap any more, and the strap no
longer reached the well.

## Fix

The top cell runs met2 up from the strap into the free area above lna_power and puts the stack
there, on met2 with no via1 below it. The other leaves' stacks sit on straps whose met3 is already
joined below them, and LVS matched with them unchanged.
