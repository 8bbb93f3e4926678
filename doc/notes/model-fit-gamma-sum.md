# The drain-noise fit summed the errors before squaring them

## Symptom

Found on reading `fit_gamma` while the first model bench runs stopped earlier, at its check that the passive share stays below the measured noise. No figure had come from it yet.

## Cause

The error function was `np.sum(log(model) - log(measured)) ** 2`. That squares the sum of the errors, so errors of opposite sign at the two centres cancel out and many gammas score as perfect.

## Fix

It became the sum of the squares. The separate one-parameter noise fit was then removed, and gamma joined the least-squares fit of the network, where the noise residuals sit beside the node voltages (see the note on the first model network).
