# RL at four times its value

## Symptom

The bias search of the sizing run never reached 4.2 mA. Sweeping the NG voltage from 0.2 to 1.2 V at VDD = 1.8 V, the current from VDD stopped at 2.97 mA, with RFOUT near 20 mV. That is a load of about 600 ohm instead of the 149 ohm that lna_load is drawn for.

## Cause

lna_load places one sky130_fd_pr__res_high_po_5p73 (L = 9.3 um) with `mult=4 m=4`. In ngspice 45 this instance draws exactly the current of a single resistor (1.668 mA at 1 V for both), so m is dropped. The kit subcircuit builds the resistor from elements of the form `r = {expression of v(r0,r1)}`, and m does not reach them. Its mult parameter only scales the mismatch term. The same test on cap_mim_m3_1 with `MF=5 m=5` gives exactly five times one copy, because that model is a plain capacitor, so the MIM sizes in match_caps are simulated as drawn.

## Fix

The four resistors must be four repeated instances with mult=1. With such a copy of lna_load the bias search lands at NG = 0.741 V and 4.201 mA, and the sizing run completes. A quick check for any poly resistor is a DC run of the cell against one bare instance.
