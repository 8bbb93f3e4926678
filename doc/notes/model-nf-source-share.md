# The model bench's noise figure took the gain over the incident wave as the source transfer

## Symptom

The first full model bench run at tt stopped with "output noise is below the source share alone" when it worked out the transistors' noise figure.

## Cause

The source resistor's share of the output noise is 4kT·Rs·|vout/vopen|², as in the noise bench. The model bench keeps its node voltages per unit incident wave, which is half the open-circuit voltage, so the share came out four times too large.

## Fix

The share uses |vout/2|² of the per-incident voltages. The noise figures at tt then agree with the noise bench (2.50 and 3.18 dB against 2.4989 and 3.1799 dB), and `measure.noise_figure_db` still fails any output noise below the source share.
