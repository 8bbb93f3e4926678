# Gate of the dummy at the MR2 end

MR1 and MR2 share one diffusion, so the common RDRAIN strip lies between them. Both have five fingers, so the outer strip at the MR1 end is VSS and the outer strip at the MR2 end is VB.

The sign-off LVS drops a device only when its drain, gate and source are one net. A dummy finger with its gate on VSS beside the VB strip would have drain and source on VB and gate on VSS, and it would remain in the layout netlist as an extra nfet.

The dummy at the MR2 end therefore has its gate and both strips on VB, and the dummy at the MR1 end has all three on VSS. The gate on VB adds about 6 fF to VB, which already carries the 1 pF of CB. MF4 is not affected, because its gate is on FCB and it appears in the schematic as well.
