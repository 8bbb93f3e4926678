# Noise margin at 2.44 GHz

The aim was a noise figure at 2.44 GHz of 5.0 dB or less at every corner of the lock on the
schematic with the estimated wire loads, so that the extracted core keeps the 5.5 dB limit, and 4 dB
at tt. The starting point gave 5.68 dB at ff_hot_1v62, 5.47 dB at ff_hot and 4.54 dB at tt, with the
shares of F - 1 at ff_hot_1v62 at 0.87 (coils), 1.33 (M1), 0.19 (M2) and 0.29 (RL).

Every figure below is from the ac and noise benches on the schematic, run by `signoff sim` at
`--samples 0` through guestband/explore.py, which copies the project, edits the built netlists,
reruns the sizing routine in the copy and then the benches. Attempts 1 to 3 ran on the design before
the change (revision cae235d with the sweep script), at ff_hot_1v62 and tt. The sweep of the design
as it now stands is remade by `make explore` into noise-margin-sweep.md beside this note.

## Attempt 1: smaller M1

M1 at 560 um (112 fingers, MR1 and MR2 at 20 um to keep the ratio of 28) with C1 resized to the free
solve (17.71 um) gave 5.87 dB at ff_hot and 4.65 dB at tt, worse than before. The coil share rose
from 0.87 to 1.08, because a smaller gate needs larger Lg and L1, and M1's share did not fall. M1 at
420 um was refused by the sizing routine (S11 -9.6 dB at 2.44 GHz over the MIM spread). Kept as
drawn.

## Attempt 2: M2, Cc and Cex

| Change | ff_hot_1v62 (dB) | tt (dB) |
|---|---|---|
| none | 5.68 | 4.54 |
| M2 at 175 um | 6.10 | 4.74 |
| M2 at 250 um | 5.85 | 4.62 |
| M2 at 500 um | 5.56 | 4.50 |
| Cc at 2, 3, 4, 7 squares | 6.65, 5.46, 5.58, 5.82 | 5.15, 4.42, 4.49, 4.62 |
| Cex at 2 by 2 um | 5.31 | 4.25 |
| no Cex, Cc at 3 squares | 5.12 | 4.13 |

A hand scan of Lg, L1 and Ls around the solved values at the same two corners showed that L1 is the
lever: L1 up by 30% with Lg down by 10% gave 4.96 dB at ff_hot_1v62, but S11 at 915 MHz went to
-7.7 dB at tt, so a larger L1 alone costs the low band its match.

## Attempt 3: C1 above the free solve

With no Cex and Cc at 3 squares, the routine solved Lg, L1 and Ls for a drawn C1 of 22, 24 and 26 um:

| C1 side (um) | ff_hot_1v62 (dB) | tt (dB) | Worst S11 over the MIM spread, 915 MHz / 2.44 GHz (dB) |
|---|---|---|---|
| 22 | 4.49 | 3.72 | -15.7 / -15.0 |
| 24 | 4.12 | 3.46 | -14.1 / -15.8 |
| 26 | 3.88 | 3.29 | -12.6 / -15.9 |

C1 at 24 um is drawn, since it keeps S11 at 915 MHz near -14 dB over the spread for the extraction
to move. Why this works is in the note on the nominal-null match.

## Result

With C1 at 24 um, no Cex and Cc at 3 squares, `make explore` (the sweep beside this note, with the
wire loads updated for the smaller Cc and the larger C1) gives a worst noise figure at 2.44 GHz of
4.16 dB over the five corners of the lock (ss_hot) and 3.47 dB at tt, which meets the 4 dB stretch.
Over the 18 crossings of process, supply, temperature and passives it is 4.21 dB (ff, 1.62 V, 85 C,
passives high), where S11 at 915 MHz is -11.6 dB, the worst S11 of the sweep. The noise figure at
915 MHz rose to 3.63 dB at worst. These are schematic figures with estimated wire loads. The same
sweep shows that Cc at 4 or 5 squares would give the same noise with about 1 dB more S11 margin at
915 MHz, at the cost of area.

Not tried, since the margin was won: the supply sensitivity of the bias, a larger RL and more drain
current. The enabled current under mismatch (4.88 mA mean plus 3 sigma against 5.5 mA) leaves only
about 10% for the last.
