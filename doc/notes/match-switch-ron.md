# Switch on-resistance from gds misses the drain and source resistance

## Symptom

An op of one finger of MSW (nfet_01v8, W 5, L 0.15, source and drain at 0 V, gate at VDD) gives
Ron = 1/(22 gds) = 5.72 ohm at tt, while the real part of the switch path in the core's BAND-high
admittance is 8.20 ohm at 1575.42 MHz (schematic core, ideal blocking MIMs).

## Cause

The kit's model for this bin has drain and source resistances outside the intrinsic device (from
nrd and nrs). gds is the intrinsic conductance only: with 1 mV on the drain, 0.70 mV reaches the
channel. The current at 1 mV gives 8.16 ohm for 22 fingers at tt, which agrees with the core.

| Corner | 1/(22 gds) at Vds = 0 (ohm) | 1 mV / (22 Id) (ohm) |
|---|---|---|
| tt, 1.8 V, 27 C | 5.72 | 8.16 |
| ss_cold, 1.62 V, -40 C | 5.70 | 8.14 |
| ss_hot, 1.62 V, 85 C | 8.49 | 10.93 |
| ff_hot_1v62, 1.62 V, 85 C | 8.28 | 10.72 |

## Fix

The sizing routine takes the switch from the core's own admittance in each BAND state, so it
carries the whole resistance. A printed Ron should be the 1 mV figure, or gds with the series
resistance added; the gds figure alone reads about 2.4 ohm low.
