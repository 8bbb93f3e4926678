# Noise budget put M1 and M2 under the bias

## Symptom

The first budget of the noise bench at tt gave 0 for M1 and M2 and 1.06 of F - 1 for the bias group at
2.44 GHz, while the noise figure itself (4.54 dB) was right.

## Cause

A MOS element's total is named onoise.m.PATH.msky130_fd_pr__nfet_01v8, so the path ends in
xcascode.xm1 with no dot after it, and the test for "xcascode.xm1." never matched. A second slip was
waiting: `wrdata noise_terms.txt all` written after `let onoise_psd` would have taken onoise_psd as an
element of its own.

## Fix

The groups match the instance at the end of the path or before a dot, the terms file is written before
any vector is made in the noise plot, and the budget fails unless its element terms add up to the total
output noise within 1%. tests/test_noise_budget.py covers known terms at both bands, swapped bands,
terms that miss the total and missing input.
