# The model's output limit

## Design

M1's drain current in the model is a law of vgs followed by a smooth limit on the signal current:

- For g3 < 0 the law is gm·v/sqrt(1 - 2(g3/gm)·v²), for g3 >= 0 it is gm·v + g3·v³. Both are monotonic and have exactly g3 as their third-order term at the op.
- The limit is x/(1 + (x/L)^8)^(1/8) with L = VDD/(2·RL), VDD from the op at the corner and RL the card's r_load. It has slope 1 at zero and no term of order 2 to 8, so the cubic stays the only third-order term. gmbs and gds act outside the limit.
- g3 is still fitted to the 2.44 GHz gain of the transistors at -25 and -15 dBm against -44 dBm, through a describing function that takes the fundamental of the same law and limit over one period (256 points).
- The bench fails when the third-order term of the law and limit, read by a polynomial fit at the op, lies more than 10% from the fitted g3 (law_g3_ratio), and when the compiled model's 2.44 GHz compression up to -15 dBm departs from the describing function by more than 0.05 dB (describing_err_2440_db).

The agreement runs put the transistors and the model through the same settings: a 20 ps step (TSTEP = TMAX), tones from 2 ns, the gain read by measure.tone_amplitude over 6 common periods from 32 ns, and every change taken against a reference run with both tones at -44 dBm. The fit never sees these runs. The bias guard compares the mean supply current of each transistor run's tone-free lead-in with the op. The model alone runs a level ladder from -30 to -2 dBm at each centre for the input 1 dB compression point, and the bench writes it to model_compression.json.

## Results

From `signoff sim signoff/guestband_lna.toml model --corner CORNER --samples 0` on 7421109 with this change in the work tree. Transistor figures come from the extracted core, the rest from the model.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| 915 MHz change at -15 dBm, transistors (dB) | -1.78 | -2.34 | -3.44 | -1.11 | -1.71 |
| 915 MHz change at -15 dBm, model (dB) | -1.94 | -2.60 | -2.79 | -1.41 | -1.94 |
| agree_915_m15_db | 0.16 | 0.26 | 0.65 | 0.31 | 0.23 |
| 2.44 GHz change beside a 915 MHz CW at -20 dBm, transistors (dB) | -0.71 | -1.00 | -2.51 | -0.57 | -0.91 |
| 2.44 GHz change beside a 915 MHz CW at -20 dBm, model (dB) | -0.77 | -1.20 | -1.25 | -0.65 | -0.76 |
| agree_block_2440_m20_db | 0.06 | 0.20 | 1.26 | 0.08 | 0.14 |
| Rectified supply current at -20 dBm, transistors (%, mA) | 16.3, 0.71 | 27.7, 0.86 | 13.1, 0.55 | 6.0, 0.37 | 5.7, 0.32 |
| Input P1dB, model, 915 MHz / 2.44 GHz (dBm) | -17.0 / -7.9 | -18.0 / -9.4 | -18.1 / -9.6 | -16.0 / -6.7 | -17.0 / -7.7 |
| g3/gm (1/V²) | -17.0 | -25.2 | -23.3 | -16.0 | -15.8 |
| Model IIP3 at 2.44 GHz (dBm) | 3.55 | 1.58 | 1.79 | 3.97 | 3.74 |

The whole bench took 86 s at ss_cold, run alone. The blocking agreement misses 1 dB at ss_hot. Every other agreement figure lies within 0.65 dB.

A 10 ps step gave -1.783 dB, -0.690 dB and 16.30% for the three transistor figures at tt, against -1.775 dB, -0.706 dB and 16.26% at 20 ps (the same deck with TSTEP and TMAX at 10 ps, run once outside the bench).

## Attempt 1: the limit between cut-off and the knee of M2

The signal current was held between -(VDD - V(RFOUT))/RL, where M1 cuts off, and (V(RFOUT) - VCAS + vth2)/RL, where RFOUT reaches the knee of M2 (4.03 and 5.08 mA at tt), with a power of 4 in the limit.

- At tt the model lost 3.74 dB at 915 MHz and -15 dBm against the transistors' 1.78 dB, and 2.18 dB at 2.44 GHz beside the blocker against 0.71 dB.
- The refitted g3 turned positive (g3/gm +2.6 per V²), and the model's two-tone products rose at 4.9 dB/dB, so the bench failed its slope check.

Cause:

- In the transistors' -15 dBm run RFOUT reaches 0.12 V at tt, far below the knee at 0.43 V. Below the knee the stack still conducts in triode, so the knee bounds no current. This was read from the waveform of the agreement run itself.
- A limit with a power of 4 takes 7% off at three quarters of its bound. At 2.44 GHz and -15 dBm it took 0.15 dB with g3 at zero, more than the transistors' 0.13 dB, so the cubic had to expand, while the transistors' own products rise at 3.0 dB/dB up to -20 dBm a tone (doc/results/iip3-check.md).

## Attempt 2: the floor at VSS and a sharper limit

The bound above became V(RFOUT)/RL (RFOUT at VSS, 7.98 mA at tt) and the power 8. With that power the limit takes 0.01 dB at 2.44 GHz and -15 dBm, and g3/gm came back to -15.6 per V² at tt.

- At tt the agreement figures were 0.67 dB (915 MHz) and 0.85 dB (blocking), at ss_hot 0.53 and 0.97 dB.
- The bench failed at ss_cold with two-tone products rising at 4.12 dB/dB, and at tt at 3.37 dB/dB once the two-tone levels were fixed (see below).

Cause: the cut-off side is no bound on the fundamental either. M1's rectified current raises the mean supply current (16% at -20 dBm and 33% at -15 dBm at tt) and takes the mean of RFOUT down, from 1.195 to 0.98 V at tt, so the fundamental swings past the bias current. At ss_cold the cut-off bound was 2.87 mA against 2.78 mA of linear signal current at 2.44 GHz and -15 dBm, so the limit took part in the two-tone products.

## Attempt 3: rail to rail about mid-rail

The bound is VDD/(2·RL) either way, since under a large tone the swing spans both rails about a mean near mid-rail. The transistors' mean RFOUT at 915 MHz and -15 dBm is 0.98, 0.89, 0.79, 1.11 and 0.85 V at the five corners in the order of the table, against mid-rail at 0.90, 0.81, 0.81, 0.99 and 0.81 V. This shape was chosen after reading the waveforms of the agreement runs, although it follows from the rails alone. The results above are from this attempt.

The remaining miss is the blocking at ss_hot (1.26 dB, the model blocking too little). At ss_hot the knee of M2 sits at 0.51 V and the -20 dBm blocker takes RFOUT down to 0.30 V, while at tt RFOUT stays at 0.45 V against a knee at 0.43 V. Below the knee the stack's output resistance falls toward 1/gds of M1 (about 224 ohm at tt, beside 150 ohm of RL), so the small 2.44 GHz tone loses gain for that part of each blocker period, while the blocker's own current keeps rising. The model has no knee. A lower incremental gain below the knee, near 1/(1 + gds·RL) from the op, would be the next step and is not built. The bench prints the knee (m2_knee_v) and the lowest and mean RFOUT of the transistors' -15 dBm run, so that the margin can be followed at every corner.

## Other fixes

- The IIP3 estimate that places the two-tone levels and the search range of the cubic took vgs from the describing function at 1 V incident, which the limit now clips. Both take vgs from the small-signal network. At tt the two-tone levels had sat 4 dB low.
- vth of a sky130 nfet_01v8 finger reads the same written either way (0.7639 V for one finger at Vds 0.81 V), as gm and the intrinsic capacitances do. The bench fails when M2's fingers read vth more than 2 mV apart.
- At tt M1's law alone, without the limit, comes within 0.80 dB of the transistors at 915 MHz and -15 dBm, so the 915 MHz agreement at tt cannot show a missing limit. The model test takes the card and the transistor figure of an ss_hot run, where the law alone is 2.11 dB off and the law with the limit 0.65 dB (tests/cases/model/limit).
