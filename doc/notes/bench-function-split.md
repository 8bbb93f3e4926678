# Function bench split

## Failure

In the clean-clone CI run of revision 831c837 the whole of .ci/run took 1,500 s, exactly the 25
minutes it may take. The function bench took 363 to 407 s at each corner in the spec check, and the
start-up fault reran it at every corner in two waves, so the faults check took 693 s.

## Cause

The bench ran `tran 20p 1.25u` with both tones on from sleep, so the 20 ps step held over the whole
microsecond before the window, where the tones at -44 dBm change nothing but the bias.

## Fix

The bench keeps its definition (both tones, gain over 1.0 to 1.2 us after the enable edge, bias in
the window against the on-state op) and is split as the wake bench is:

- a run without tones from the sleep op to 1 us at a 2 ns step;
- a 240 ns run with both tones at 20 ps, every net of the core and its pins starting from the state
  of the first run at 0.99 us (benches/state_ic.inc, shared with the wake bench), its time written
  0.99 us later so that the window is where it was. The window opens 30 ns into the run.

`signoff sim signoff/guestband_lna.toml function --corner CORNER --samples 0` on the extracted core:

| Corner | Run time, before / after | Lesser gain (dB), before / after | Bias ratio in the window, before / after |
|---|---|---|---|
| tt | 385 s / 56 s | 17.5996 / 17.5992 | 1.0015 / 1.0014 |
| ss_cold | 405 s / 63 s | 17.5045 / 17.5042 | 1.0013 / 1.0012 |

The before figures are the CI run of revision 831c837. With the start-up fault's patch applied in
a copy of the tree, the split bench at tt gives -33.5 dB and a bias ratio of 6e-8, so the fault
still fails the function rows for its dead bias.
