# Model parameters from the operating point

## Symptom

The fitted card was degenerate: at tt cgs came out at 94.8 fF and c_gd at 421 fF against M1's
525 fF and 172 fF at its operating point, gm at 57.7 against 65.4 mS. The agreement rows compared
the gain at the centres that the fit had been given, so they could not fail.

## Cause

Every device element was free, and the .ac points and the output noise at both centres were in the
fit. The noise at a centre scales with the gain there, so it passes the centre gain back in.

## Fix

- gm, gmbs, gds, the gate capacitances and the junctions of M1 and M2 are summed over the fingers
  from the op of the extracted core, and r_load is the drop across RL over M2's current. The coils
  are taken as drawn, and Cc and C1 as drawn at the corner's MIM capacitance (model-mim-corner).
- ngspice reports gm, gds, gmbs and the intrinsic cgs, cgd, cgb of a BSIM4 finger for the terminal
  that conducts as the source, so a reversed finger gives the same values as a forward one (checked
  on one sky130 nfet_01v8 finger written both ways). The overlap (cgso, cgdo) and junction (capbs,
  capbd) values follow the terminal names as written and are put on the nets of those terminals.
- Only the wiring is fitted, to the ac node voltages from 0.61 to 3.2 GHz with ±10% about each
  centre left out. With ground capacitances alone the fit missed the gain by 2.4 dB, since the
  extracted core has wiring across Cc and C1 and between NG, NS, the cascode node and RFOUT. Six
  such couplings were added to the model.
- gamma is fitted afterwards to the output noise at the same points, and M2's drain noise is
  counted with the same gamma.
- model.txt names the source of each parameter in three comment lines above the .model line
  (operating point, drawn, fitted).
