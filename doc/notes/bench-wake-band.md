# Wake bench with BAND high

## Failures

- With the first band_switch (blocking MIMs of eleven 30 by 30 um units, about 20 pF) the drain
  current on the extracted core settled 0.91 us after the edge at tt in both BAND states, 0.6 us
  after FC fell. The post then refused every wake figure ("the gain run is too short"), since the
  gain run ended 0.1 us after FC.
- The first fix estimated in the deck when the current settles, but found no exit at all: in a
  `let`, ngspice takes `>` for a redirection, so `let outside = abs(...) > 0.018` wrote a file named
  0.018. At ss_cold, with MIMs of four units (about 7 pF), the current settles 50 ns after FC falls,
  and the post refused the run again.

## Cause

The blocking MIMs follow NB and NG at wake, and the part of their charge that FC does not remove
decays through the hold resistors and Rfeed after the pulse. The bench assumed that nothing moves
once FC has fallen.

## Fix

- The gain run lasts until 0.1 us after FC last falls and until 0.1 us after the drain current last
  leaves 1.8% of its value at 5.2 to 5.4 us (`gt` in the `let`), but no longer than 1.3 us after the
  edge. The post keeps its 2% band and still fails when either settle time comes less than 50 ns
  before the gain run ends.
- The tone follows BAND: 2.44 GHz with BAND low and 1575.42 MHz with BAND high, read in blocks of 24
  and 16 periods (9.84 and 10.16 ns), so the 50 ns reference run still holds two blocks around the
  5 us reference. The post takes BAND from SIGNOFF_BAND and fails when the source's zero crossings are
  more than 1% from the tone it reads.
- benches/state_ic.inc and the wake and function decks hold the switch nets too (xswitch_bandb,
  xswitch_sa, xswitch_sb, xswitch_swg, as the extracted core names them).

## Figures

Extracted core with MIMs of four units, `signoff sim signoff/guestband_lna.toml wake --corner CORNER
--samples 0`, both BAND states in parallel:

| Corner | BAND | Drain current settles (us) | Gain settles (us) | FC falls after the edge (us) | Run time |
|---|---|---|---|---|---|
| tt | low | 0.34385 | 0.32459 | 0.319 | 3 min 8 s for both |
| tt | high | 0.34403 | 0.32499 | 0.319 | |
| ss_cold | low | 0.60615 | 0.56066 | 0.558 | 4 min 0 s for both |
| ss_cold | high | 0.60682 | 0.55858 | 0.558 | |

These runs predate the larger C2 of lna_power (the note on the one-shot and the blocking MIMs), which
moved FC's fall at ss_cold to 0.80 us and the settle times there to 0.82 us in the CI run at 57e180b.
