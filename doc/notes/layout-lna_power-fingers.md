# Multi-finger devices from the generator

The kit's nfet and pfet generators place the gate contacts of a multi-finger device alternately at the top and the bottom of the fingers, whatever topc and botc say, and they leave the fingers' gates unconnected. A contact on both sides also blocks the source and drain strips from leaving the device on either side.

In lna_power every driver is therefore drawn as single fingers with one gate contact, on the routing channel side. MENI_P and MENIB_P are four fingers of 6 um, MENI_N and MENIB_N two of 2.5 um, and MFCB_P and MFC_P two of 4.5 um. LVS merges the parallel fingers, so the totals match the W of the schematic.
