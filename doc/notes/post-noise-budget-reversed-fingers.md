# Noise budget filed half of M2 under the bias

## Symptom

At tt the budget of the noise bench gave M2 0.059 and the bias 0.070 of F - 1 at 2.44 GHz, while
the noise figure itself was right.

## Cause

M2 was found by its gate on VCAS and its drain on RFOUT. Magic writes about half of a multi-finger
device's fingers with drain and source exchanged (35 of M2's 70 fingers have the drain on the
cascode node, 70 of M1's 140 the drain on NS), so those fingers fell through to the bias group.

## Fix

netlist.amplifier finds M1 (gate on NG, channel between the cascode node and NS), M2 (gate on
VCAS, channel between the cascode node and RFOUT) and RL (a resistor between VDD and RFOUT) with
drain and source taken as an unordered pair, and records which fingers are reversed. The budget and
the model bench both use it. At tt the extracted core now gives M2 0.118 and the bias 0.011 at
2.44 GHz (noise bench, `signoff sim ... noise --corner tt`). tests/test_noise_budget.py covers a
core with reversed fingers on both devices and two decoys on NG and VCAS.
