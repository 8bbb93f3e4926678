Design review findings
======================

The plan was reviewed before any design work. Each finding below names the case that failed in the
review's hand calculations, the fix that went into the design, the run that covers it and the state
of that run on the schematic. "Met at every corner" means the row passed at tt, ss_cold, ss_hot and
ff_hot in the ``signoff run`` that the README's results table comes from.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - 1
     - high
     - The sizing routine took the device as Cgs, Cex and gm only. M1's Cgd times the cascode gain adds
       about 0.28 pF at the gate, so S11 at 915 MHz fell to -5.7 to -6.2 dB at the slow corners.
     - ``guestband/sizing.py`` takes the two-port Y of lna_cascode (gate and source) from a short .ac run
       at its bias point with RL and the mixer load, and accepts a match only if S11 stays at -10 dB or
       better with Cc, C1 and Cex moved by 11.5% either way.
     - ``tests/test_llc.py`` (known Miller load) passes. ``make match-check`` passes (worst S11 over the
       MIM spread -20.7 dB at 915 MHz, -12.2 dB at 2.44 GHz). Rows s11_915 and s11_2440 are met at every
       corner. The MIM-spread run of the ac bench itself has not been run yet.
   * - 2
     - high
     - NF at 2.44 GHz at ss_hot did not fit once RL, M2, the real gamma and the 15% gm loss of the
       constant-gm bias at the res-high corners were counted.
     - gamma was measured first on one M1 device (about 1.2 to 1.3 at 4.2 mA, 700 um). M1 is 700 um at
       gm/Id 15 (about 62 mS), RL is about 150 ohm.
     - Row nf_2440 is met at every corner, with the least margin of the design (5.30 dB at ss_hot and
       5.47 dB at ff_hot against 5.5 dB). The noise bench prints the F - 1 share of the coils, M1, M2,
       RL and the bias, and the README keeps that table. Nothing of this row is extracted yet.
   * - 3
     - medium
     - The IIP3 estimate that held M1 at low overdrive used the 915 MHz input gain.
     - M1 runs at gm/Id 15. IIP3 is to be confirmed at ss_cold by the model bench.
     - Row iip3_2440 is pending, because the Verilog-A model is not built yet.
   * - 4
     - medium
     - The headroom sum was wrong and was taken at ss_cold. RL of 100 ohm cost gain and added noise.
     - RL is about 150 ohm. The replica in bias_mirror is cascoded, so M1's drain sits near 0.4 V and its
       current follows the replica (at L 0.15 the current moves about 8% for each 0.1 V of drain).
     - Row function (both tones at once) is met at every corner. The headroom table is in the README.
   * - 5
     - high
     - A start-up ratio taken between two starts, settle times taken against their own 5 us values and
       maximum-only current rows all passed a dead bias.
     - ramp_ratio is taken against the on-state op with .nodeset on the bias lines. The function window
       starts 1 us after the enable edge. Supply currents come from transients. Each bias-dependent bench
       compares its current with the on-state op and exits non-zero outside 10%, except the function
       bench, which reports a dead bias through its gain figure so that the row itself fails.
     - Rows startup and function are met at every corner. The planted fault ``no_startup`` (MN5 left out of
       bias_gm) must fail spec:function.
   * - 6
     - medium
     - An edge-kicked start-up never fires in a slow ramp with EN high or in an op, and a 1 ns low glitch on
       EN collapsed the bias while the one-shot did not fire again.
     - The start-up in bias_gm is level-sensitive and gated by ENI alone. EN is deglitched (about 5 ns at tt,
       an RC and a Schmitt trigger), and any low pulse that passes fully discharges the timing capacitor.
     - Row startup is met at every corner. The project's row rewake (EN low for 1, 5 and 50 ns) is met at
       every corner.
   * - 7
     - medium
     - The one-shot followed the passives while the fast charge followed the bias current, so the pulse
       was short at the slow crossing.
     - The timing capacitor is charged by ITM, a mirror of the bias current, so the pulse follows C·V/I.
       In the lna_power testbench with the ITM currents of bias_gm it is 250 ns at tt, 413 ns at ss_cold
       and 176 ns at ff_hot. With FC held high the M1 current settles in 220 ns at ss_cold in the bias
       testbench, which asks for 330 ns there.
     - Rows wake_id and wake_gain are met at every corner. The project row for wake-up at the slow
       crossing and the crossings run are not built yet.
   * - 8
     - low
     - The drain current read across RL with the tone on swings by about 4%, so an instantaneous reading
       never settles, and a first-entry definition misses a late step.
     - ``guestband/measure.py`` averages the current over whole 2.44 GHz periods, takes the gain over
       blocks of 24 periods and reports the last exit from each band.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` pass, with a synthetic waveform that leaves the
       band again after entering it.
