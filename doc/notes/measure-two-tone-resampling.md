# Two-tone products read from a resampled record sat on a floor

## Symptom

A memoryless cubic (a1 = 10, a3 = -40) fed two 2 mV tones at 2.435 and 2.445 GHz on a 5 ps grid. Its third-order products should be 0.24 uV. `tone_amplitude` read 0.68 and 0.70 uV, so the IIP3 came out 4.7 dB low and the IM3 slope between levels was 1.6 instead of 3.

## Cause

`tone_amplitude` resamples the window onto its own uniform grid by linear interpolation. That grid drifts against the record's points by about two points over the 200 ns window, so the interpolation error is modulated at close to 10 MHz. The modulation puts sidebands on each tone at 10 MHz offset, which is where the products of a 10 MHz tone spacing lie. They are about 92 dB below the tones, harmless for a gain but not for a product 60 dB down.

## Fix

`measure.two_tone` integrates the linear interpolant of the record against the tone exactly, segment by segment, so no second grid is involved. The same cubic now gives its products within 0.1% and the textbook IIP3 within 0.02 dB. The gain and settling measurements keep `tone_amplitude`, which is accurate enough for them.
