# Wake bench split into three runs

## Failure

The wake bench took 29.7 minutes at ss_cold in the CI run of a clean clone, seconds inside the
30-minute limit of a single run. ff_hot and ss_hot took 26 and 27 minutes.

## Cause

The bench ran one transient from sleep to 5.4 us with the 2.44 GHz tone on throughout and a TMAX of
20 ps, which gave 290,033 points at ss_cold at about 6 ms each. TMAX holds for the whole run, and
without it ngspice still limits the step to TSTEP, so switching the tone off for most of the run
would have saved nothing.

## Fix

benches/wake.sp keeps one deck and runs three transients from its control block. The definitions
are unchanged: the drain current is read across RL as means over whole 2.44 GHz periods, the gain
in blocks of 24 periods, and each settle time is the last exit from its band around the value 5 us
after the edge.

| Run | Tone | Span | Step | Used for |
|---|---|---|---|---|
| Drain current | off | sleep to 5.4 us, edge at 0.2 us | 2 ns | current curve, bias check against the on-state op, FC, state at 5.16 us |
| Reference | on | 5.16 to 5.21 us, EN high | 20 ps | gain blocks around the 5 us reference |
| Gain | on | from sleep, until 0.1 us after FC last falls | 20 ps | gain blocks after the edge |

- The reference run starts from the state of the first run at 5.16 us through .ic on every net of
  the extracted core and on NA, NB, NG, NS and RFOUT. Holding all of them keeps its op from landing
  on another solution of the Schmitt triggers or the one-shot. The coils start with a few uA, so the
  post skips the first 20 ns and reads the blocks on the same grid from the edge.
- ngspice's .if breaks the kit's parameters, so the .ic stays in every run. Before each run from
  sleep the control block sets it to an op with EN low, which is the state that run would start
  from anyway.
- The gain run has its edge at 20 ns and is written 0.18 us later, so all three files share one time
  base. It takes the same step as the reference run, so the small gain offset of the step cancels.
- Between the gain run and the reference run the gain is not simulated. After the fast-charge pulse
  no switch moves and the bias follows the drain current, which is simulated throughout. The post
  therefore fails when the gain run ends less than 50 ns after the last fall of FC, or when either
  settle time comes less than 50 ns before the gain run ends. The deck fails when FC falls more than
  1 us after the edge.
- At tt the gain is 1.26 dB low while FC is high and enters its band when FC falls, 0.31 us after the
  edge. At ss_cold FC falls at 0.56 us but costs only 0.03 dB there, so the gain settles earlier.

## Figures

Extracted core, `signoff sim signoff/guestband_lna.toml wake --corner CORNER --samples 0 --out
build/work/wakesplit/CORNER`, one run at a time. The earlier figures are those of the single-run
bench in the CI run of revision 27461e5.

| Corner | Run time, single run | Run time, split | Drain current settle (us), before / after | Gain settle (us), before / after |
|---|---|---|---|---|
| tt | | 2 min 32 s | 0.12869 / 0.12787 | 0.31475 / 0.31475 |
| ss_cold | 29.7 min | 4 min 56 s | 0.20861 / 0.20861 | 0.14754 / 0.14754 |

Both settle times agree within one gain block (9.8 ns). At ss_cold the split bench spends 22 s on
the drain-current run, 16 s on the reference run and about 4 minutes on the gain run (0.68 us of
tone at 20 ps).

The other transient benches were timed once at ss_cold in the same way (`signoff sim
signoff/guestband_lna.toml BENCH --corner ss_cold --samples 0 -j 1 --out
build/work/wakesplit/BENCH_ss_cold`), one run at a time, and both stay as they are.

| Bench | Transient | Run time at ss_cold | Figure |
|---|---|---|---|
| rewake | tran 1n 7.3u, no tone, one run for each EN low time | 23 s (1 ns), 26 s (5 ns), 44 s (50 ns) | drain current settles in 0, 0 and 0.25205 us |
| function | tran 20p 1.25u, both tones | 7 min 4 s | lesser gain 17.505 dB |

The function bench was then the longest single run left, and the start-up fault reruns it at
every corner. It was split the same way afterwards (bench-function-split).
