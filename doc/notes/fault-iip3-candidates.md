# Planted fault for the IIP3 row

We looked for a plausible slip in the core that fails the IIP3 row (at least -15 dBm at 2.44 GHz,
cubic fitted from gain compression) while the amplifier keeps its small-signal gain. None of the
candidates below fails the row at tt, and none of the few tried at ss_hot and ff_hot_1v62 fails it
either, so no fault patch was written for this row.

## Healthy margin

The healthy core at tt shows no measurable compression at -25 dBm incident. The IIP3 estimated
from compression is about +4 dBm, and a two-tone run at -40 dBm a tone gives +1.4 dBm. A fault
must therefore cost close to 20 dB of IIP3 to fail the row.

At -25 dBm incident the gate-source swing of M1 is only 21 mV, the swing at the M1 drain 29 mV and
the swing at RFOUT 134 mV. Even an exponential device gives an IIP3 of roughly -12 dBm at that
ratio of vgs to incident wave, so no bias slip on the input device reaches the limit. Only the
output stack can compress hard enough, and only when RFOUT sits near 0.5 V with both M1 and M2 at
the edge of saturation.

## Results at tt

Every candidate is an edit of the extracted core netlist, not a patched schematic and layout.
Gain is at -40 dBm incident, and the changes are relative to it. The IIP3 columns are the cubic
fitted to the levels named.

| Candidate | VCAS (V) | M1 drain (V) | Supply (mA) | Gain (dB) | Change at -25 dBm (dB) | Change at -15 dBm (dB) | IIP3, -40/-25 (dBm) | IIP3, -40/-25/-15 (dBm) | Two-tone IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| healthy | 1.205 | 0.381 | 4.44 | 17.54 | +0.01 | -0.09 | +4.1 | +4.8 | +1.4 |
| MC1 source on VSS, RC bypassed | 0.778 | 0.064 | 2.54 | 10.98 | -0.08 | -1.01 | -4.7 | -5.4 | -7.2 |
| IVC mirror MP4 one unit | 0.951 | 0.185 | 3.50 | 16.18 | -0.01 | -0.36 | +5.4 | -1.1 | |
| IVC mirror MP4 four units | 1.619 | 0.702 | 5.85 | 18.24 | -0.15 | -2.01 | -7.4 | -8.1 | -7.2 |
| RV fed from VDD | 1.800 | 0.819 | 6.29 | 13.48 | +0.08 | -0.31 | -4.7 | -0.3 | |
| M2 gate on IVC instead of VCAS | 1.205 | 0.381 | 4.44 | 13.62 | +0.02 | +0.00 | +1.8 | +20.8 | |
| CV top plate on IVC | 1.205 | 0.381 | 4.44 | 14.36 | +0.02 | -0.01 | +2.2 | +16.7 | |
| M1 source on VSS, Ls bypassed | 1.205 | 0.381 | 4.50 | 19.34 | +0.03 | -0.05 | -0.1 | +7.4 | |
| MR1 with three of five fingers | 1.205 | 0.336 | 6.64 | 18.94 | -0.01 | -0.61 | +3.8 | -3.3 | |
| RL with two of four strips | 1.205 | 0.352 | 4.31 | 18.80 | -0.30 | -3.53 | -10.4 | -10.2 | |

Three more candidates did not give a working amplifier or changed nothing:

- RV fed from the MC1 source (VDROP) sets VCAS to 0.38 V and turns M2 off (0.35 mA).
- The gate of the fast-charge switch MF1 on IREP or VCAS leaves every figure unchanged.
- RL with three of four strips gives +1 dB of gain and no compression.

Two sweeps bound what any slip of this kind can do at tt:

- With the gate of M2 driven from an ideal source between 0.75 and 1.80 V, the worst case is
  1.70 V (M1 drain at 0.76 V, RFOUT at 0.95 V). It compresses by 0.71 dB at -25 dBm and gives
  -14.1 dBm from two levels, -9.6 dBm from three, and -15.3 dBm in a two-tone run. On the low
  side the worst case is 0.80 V, at -6.1 dBm.
- With the RL strips lengthened from 9.3 um to between 15 and 26 um, the worst case is 22 um
  (RFOUT at 0.51 V). It gives -14.6 dBm from two levels, -10.8 dBm from three, and -16.4 dBm in a
  two-tone run, and the gain falls quickly beyond it (11.3 dB at 26 um).

At ss_hot and ff_hot_1v62 the healthy core gives -2.4 and +1.6 dBm from three levels. The
strongest candidate there is MP4 with four units at ss_hot, at -11.0 dBm from two levels and -9.3
dBm from three.

## Method

Measured with ngspice 45 on build/extracted/guestband_core.spice (capacitance only, revision
5a025fd) with the three coils of spice/coil.spice and the model files that `signoff sim` includes
at each corner, one thread a run. Each tone run starts from the operating point and drives one
2.44 GHz tone from a 50 ohm source at -40, -25 and -15 dBm incident (6.325, 35.57 and 112.5 mV
open circuit), with `tran 20p 40n 0 20p`. The fundamental at RFOUT is taken over the last 40
periods, and the gain is over the incident wave. The cubic is fitted as gain(A) = a1 (1 + k A^2)
to the changes in dB, so that the IIP3 amplitude is 1/sqrt(|k|). The two-tone runs use 2.435 and
2.445 GHz at -40 dBm each, `tran 20p 230n 0 20p` and a window of the last 200 ns. With a 10 ps
step the healthy gain moves by 0.1 dB and the change at -25 dBm by 0.02 dB.

## Through the model bench

The strongest candidates were then run through the model bench itself (`guestband.model.bench` on
an edited copy of the extracted core netlist, the same transistor runs, fit and two-tone run of
the model that CI makes). Two current slips were added: MR1 drawn wider than its five fingers, so
that M1 runs at a fraction of its current and nearer weak inversion, where it expands instead of
compressing, and RB drawn in res_high_po_0p69 instead of 2p85.

| Candidate | Corner | Supply (mA) | Gain at 2.44 GHz (dB) | Change at -15 dBm (dB) | Model IIP3 (dBm) | Gain error 915 / 2440 (dB) |
|---|---|---|---|---|---|---|
| healthy | tt | 4.44 | 17.65 | -0.12 | +3.3 | 0.01 / 0.03 |
| RL with two of four strips | tt | 4.31 | 18.87 | -3.47 | -6.3 | 0.01 / 0.09 |
| MR1 three times as wide | tt | 1.96 | 12.70 | +0.51 | -3.4 | 0.01 / 0.02 |
| MR1 six times as wide | tt | 1.24 | 8.40 | +1.33 | -8.2 | 0.01 / 0.03 |
| MR1 twelve times as wide | tt | 0.84 | 3.21 | +2.64 | -12.5 | 0.01 / 0.05 |
| MR1 twelve times as wide | ss_cold | | 1.43 | +4.78 | -17.4 | 0.01 / 0.09 |
| MR1 as wide as M1 (28 times) | tt | | -4.02 | +4.80 | -17.1 | 0.03 / 0.06 |
| RB in res_high_po_0p69 | tt | 1.01 | 7.93 | +0.15 | +1.9 | 0.02 / 0.03 |
| RB in res_high_po_0p69 | ss_cold | 0.71 | 6.79 | +0.20 | +0.2 | 0.03 / 0.05 |
| CV bottom plate on RFOUT | tt | 4.44 | 10.33 | -0.14 | +3.4 | 0.18 / 0.12 |
| CV left out | tt | 4.44 | 14.48 | -0.05 | +8.0 | 0.01 / 0.06 |

The first runs of the replica slip stopped near -13 dBm whatever the width, because the cubic fit
then allowed the cubic to move gm by at most 90% either way. A device in weak inversion expands by
more than that, so the bound on expansion was raised to ten times gm (the healthy figures did not
move), and the table holds the runs after that change.

Only a replica at least twelve times too wide fails the row, and then the amplifier has lost
nearly all its gain. RB in the narrower resistor lowers VCAS with the current, so the compression
of the starved M1 drain cancels the expansion. The last two rows were tried against the agreement
rows instead: the model is refitted to the faulty circuit and follows it within 0.2 dB, so
neither agreement row fails either.

A replica drawn at M1's size would move most of the bias_mirror layout, where MR1 and MR2 share
one 12-finger device with M1's finger pitch, so it was not built. The item stays open in
signoff/pending.
