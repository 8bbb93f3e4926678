# First model network missed the pins by 1.4 dB

## Symptom

The first fit of the model network (coils, Cc, C1, a shunt at NA, NB and NG, Cgs, gm, the cascode source and the load) to the transistors' .ac at tt missed v(NG) by 1.4 dB, v(NS) by 1.3 dB and 9 degrees, and S11 by 0.08 in |gamma|. The fitted load came out near 133 ohm and the model's passive noise at 915 MHz exceeded the transistors' whole output noise, so the drain noise factor had no solution.

## Cause

The network had no capacitance at NS (M1's 140 source junctions and their straps), no Cgd from NG to the cascode source, and no capacitance on the bias feed at NA. The fit bent the other elements to make up for them.

## Fix

- c_ns, c_gd and c_na were added to the Verilog-A model and to the nodal solution in guestband/model.py.
- The output noise at both centres is fitted together with the node voltages, with the drain noise factor as one more parameter, so the passive share can never exceed the total.
- At tt the node voltages now agree within 0.13 dB, S11 within 0.004 and the output noise within 0.25 dB. The fitted values are a fit, not device values (Cgs comes out near 80 fF with Cgd near 240 fF), but the gate-source voltage that the cubic acts on agrees within 0.03 dB at both centres.
