# A cascode near triode drove the fit onto its bounds

## Symptom

With RL at twice its value, the fit of the model network ended with g_mid, c_out and c_rfin on their bounds (g_mid at 1.7 mS against about 50 mS healthy). The fitted model then could not run its transient.

## Cause

RFOUT sat near 0.56 V, so M2 was close to triode and its output conductance carried part of the signal. The network held M2 as an ideal current buffer, so the fit bent the other elements to make up for it.

## Fix

g_ds, the conductance from RFOUT to the cascode source, was added to the Verilog-A model and to the nodal solution. The same case then fits with every element inside its bounds (g_mid 53 mS, g_ds 2.6 mS). At tt the healthy gain errors moved by less than 0.01 dB and the IIP3 by 0.13 dB (+3.19 to +3.32 dBm).
