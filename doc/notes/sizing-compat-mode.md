# Sizing run read the kit without HSPICE compatibility

## Symptom

The sizing run found NG = 0.741 V for 4.2 mA in M1, while the amplifier in the sign-off runs drew
4.404 mA from the supply at tt and a plain `ngspice -b` of the very same run.sp drew 4.465 mA.

## Cause

`signoff sim` starts ngspice with the compatibility mode "hs a" (its log says "Compatibility modes
selected: hs a"), which the kit's models expect. A plain ngspice call in a folder with no .spiceinit
selects no mode, and the kit's devices then come out slightly different (about 15 mV of gate voltage
at 4.2 mA in M1).

## Fix

The sizing run writes a .spiceinit with `set ngbehavior=hsa` into its run folder. It now finds
NG = 0.757 V, and Ls moved from 0.742 to 0.700 nH. Any plain ngspice deck of the project (the cell
testbenches in benches/cells/) must be run with the same setting to agree with the sign-off runs.
