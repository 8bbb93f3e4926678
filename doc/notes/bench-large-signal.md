# Large-signal benches

benches/large.sp (BAND low) and benches/large_gnss.sp (BAND high) run the extracted amplifier with
EN high from its op, every tone starting after a 2 ns lead-in. Each deck holds its own -44 dBm
reference, and guestband/post.py reads every run with the same window and reader: 6 common periods
from 32 ns through the whole-period Fourier reader at 915 MHz and 2.44 GHz, and 30 periods of
1575.42 MHz from 32 ns through a four-term Blackman-Harris window with BAND high.

## Failures

- The first decks started every tone at zero amplitude in the netlist and raised it with `alter`
  a run. Every record came out flat at RFOUT: `alter @V[sin]` changes nothing on a source whose
  netlist gives the sine no amplitude.
- The first decks chose the amplitudes in a `foreach` over run names with `if $run eq reference`.
  ngspice took `reference` for a vector and warned on every run.
- A 1575.42 MHz reader that resampled the record onto a uniform grid before the window read a
  3 mV tone 1.3% low under a 0.2 V tone at 2.44 GHz, with 20 ps steps. Linear interpolation of the
  blocker leaves images near twice the simulator's step rate, and the grid of 64 points a period
  folded one of them to 1.64 GHz, inside the window's main lobe.

## Fix

- Both tones of large.sp (all three of large_gnss.sp) start at 4 mV in the netlist, and every run
  sets every amplitude, zero included.
- The runs are written out one after another, each under its own heading.
- measure.windowed_amplitude applies the window term by term to the exact Fourier integral of the
  linear interpolant, as the two-tone reader does, so no grid folds anything. On a 20 ps record it
  reads the 3 mV tone within 0.01% of its value alone under a tone 100 times larger at 915 MHz or
  2.44 GHz (tests/test_measure.py).

## Checks made once

- Step: large.sp at ss_hot (the worst blocking corner) with a 10 ps step in place of 20 ps moved
  the four changes by -0.021, +0.030, -0.000 and +0.017 dB (20 ps: -0.101, +0.024, -0.125, +0.006;
  10 ps: -0.080, -0.006, -0.125, -0.011 dB for 2.44 GHz under 915 MHz, 915 MHz under 2.44 GHz, and
  915 MHz and 2.44 GHz alone at -25 dBm). The small-signal gains themselves move by 0.03 and 0.15 dB,
  which the reference in the same deck takes out. The runs keep 20 ps. The decks leave the step
  to ngspice's truncation control under TMAX, so a run and its reference may sit on slightly
  different grids. `make blocking`, whose changes are a few hundredths of a dB, fixes the grid with
  a large trtol (the note on its time grid); against rows of plus or minus 1 dB the 0.03 dB above
  bounds the effect here.
- Reference: at tt, the gain of either tone at -44 dBm alone differs from its gain with the other
  tone also at -44 dBm by +0.004 dB (915 MHz) and -0.001 dB (2.44 GHz), so one reference run with
  both tones serves both bands.
- Timing, `signoff sim` of one bench at one corner with another run beside it: large.sp 71 s at
  tt, 63 s at ss_hot and 64 s at ss_cold; large_gnss.sp 48 s at tt, 36 s at ss_hot and 39 s at
  ss_cold.
