Design review findings
======================

The plan was reviewed before any design work. Each finding below names the case that failed in the
review's hand calculations, the fix that went into the design, the run that covers it and the state
of that run. The first table was written against the schematic at four corners. Since the core was
drawn, every row is judged on the extracted core at five corners (tt, ss_cold, ss_hot, ff_hot and
ff_hot_1v62), and "met at every corner" now means all five in the ``signoff run`` that the README's
results table comes from.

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
     - ``tests/test_llc.py`` (known Miller load) and ``tests/test_core_match.py`` pass. The match is now
       solved from the five-port admittance of the extracted core, which holds the Miller current too.
       ``make match-check`` passes (worst S11 over the MIM spread -16.4 dB at both centres). Rows
       s11_915 and s11_2440 are met at every corner, and ``make spread`` records the ac bench over the
       spread (doc/results/spread.md).
   * - 2
     - high
     - NF at 2.44 GHz at ss_hot did not fit once RL, M2, the real gamma and the 15% gm loss of the
       constant-gm bias at the res-high corners were counted.
     - gamma was measured first on one M1 device (about 1.2 to 1.3 at 4.2 mA, 700 um). M1 is 700 um at
       gm/Id 15 (about 62 mS), RL is about 150 ohm.
     - Row nf_2440 is met at every corner on the extracted core, worst 3.87 dB at ff_hot_1v62, after the
       match change of R1 below. The noise bench prints the F - 1 share of the coils, M1, M2, RL and the
       bias, and the README keeps that table.
   * - 3
     - medium
     - The IIP3 estimate that held M1 at low overdrive used the 915 MHz input gain.
     - M1 runs at gm/Id 15. IIP3 is confirmed at every corner by the model bench, with its parameters
       fitted to runs of the extracted amplifier at that corner.
     - Row iip3_2440 is taken on the model at five corners in ``signoff run`` (figures in the README).
       The amplifier is far more linear than the estimate, because the gate-source swing is 21 mV
       at -25 dBm and the source coil's feedback lowers the products. ``make iip3-check``
       (doc/results/iip3-check.md, revision 4915517, the model with its output limit) runs two tones
       through the extracted amplifier at the five corners: +0.49 dBm (ss_hot) to +3.62 dBm (ff_hot)
       at -20 dBm a tone, with the model 0.35 to 1.30 dB above them and the transistors' IM3 slopes
       between 2.90 and 3.46 dB/dB.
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
       the bias_gm schematic and layout script) must fail spec:function, and is caught.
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
     - Rows wake_id and wake_gain are met at every corner. ``make crossings`` runs the wake bench at the
       slow crossings (ss with the passives low) and records doc/results/crossings.md.
   * - 8
     - low
     - The drain current read across RL with the tone on swings by about 4%, so an instantaneous reading
       never settles, and a first-entry definition misses a late step.
     - ``guestband/measure.py`` averages the current over whole 2.44 GHz periods, takes the gain over
       blocks of 24 periods and reports the last exit from each band.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` pass, with a synthetic waveform that leaves the
       band again after entering it.

Review of the first cut
-----------------------

The first cut (schematic, estimated wire loads, four corners) was run at seven more crossings and
read as a whole. The state column gives the run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - R1
     - high
     - nf_2440 was 5.68 dB at ff, 1.62 V, 85 C with the passives low, over the 5.5 dB limit, on the
       schematic. The supply range of the specification covers that crossing at every process.
     - The corner is locked as ff_hot_1v62. The match was moved off the nominal null: C1 drawn at
       24 um (1.17 pF, above the free solve), no Cex, Cc at three squares. The sizing routine accepts
       a nominal S11 of -15 dB or less with -10 dB or less over the MIM spread.
     - ``make explore`` (doc/notes/noise-margin-sweep.md) and the notes on the noise margin and the
       nominal-null match. Row nf_2440 is met at every corner on the extracted core, worst 3.87 dB at
       ff_hot_1v62, and the 4 dB stretch is met at tt (3.18 dB).
   * - R2
     - high
     - The extraction adds capacitance at NG, NS and RFOUT, and the margin at ff_hot was 0.03 dB.
     - As R1. The match is now solved for the extracted core itself, from its five-port admittance
       at RFIN, NA, NB, NG and NS.
     - ``make match-check`` in CI compares the committed values with a run on the extracted core.
       Row nf_2440 as in R1.
   * - R3
     - medium
     - S11 at 2.44 GHz was -39 dB at tt but -11.7 to -13.8 dB at every other corner, because the
       match sat on a narrow null that the MIM spread moved.
     - With C1 above the free solve the null is shallower and wider. The sizing routine prints the
       worst S11 with Cc and C1 each moved by 11.5%.
     - ``make match-check`` (worst over the spread -16.4 dB at both centres). ``make spread`` runs the
       ac and noise benches at the 9 combinations and records doc/results/spread.md. Rows s11_915 and
       s11_2440 are met at every corner (worst -17.8 and -16.5 dB at ss_cold).
   * - R4
     - medium
     - At ff_hot_1v62 the 2.44 GHz gain fell to 13.3 dB as the supply current fell with the supply.
       The RFOUT pole at 2.84 GHz costs gain but is no noise lever.
     - Not changed: with the noise margin won by the match, the supply sensitivity of the bias was left
       as it is. The noise budget keeps RL's and M2's shares in view.
     - Row gain_2440 is met at every corner, worst 15.8 dB at ff_hot_1v62. The noise bench prints the
       shares of the coils, M1, M2, RL and the bias.
   * - R5
     - medium
     - A new user's ``make sim`` failed on a fresh machine, since numpy was installed only by CI.
     - ``make sim`` and ``make test`` make build/venv from the pinned requirements.txt, and .ci/run
       takes the same path.
     - .ci/run in a clean clone with an empty HOME.

Second review: the drawn core and the model
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - 9
     - high
     - nf_2440 at 5.68 dB at ff, 1.62 V, 85 C with the passives low, and the gain falling with the
       supply there.
     - As R1. A smaller M1 was tried first and made the noise worse (more coil loss), and so was a
       smaller M2. Cex was removed.
     - As R1, and ``make crossings`` (doc/results/crossings.md) on the extracted core.
   * - 10
     - medium
     - The RFOUT pole was taken for a noise lever.
     - The noise work used the match and the gate capacitance instead.
     - Noise budget at five corners in the noise bench, on the extracted core.
   * - 11
     - high
     - With the layout key set, a fault that patches a schematic alone reaches no row.
     - The start-up fault removes MN5 from the schematic and from the bias_gm layout script, and its
       build remakes the netlists and the layout. A layout fault (the via2 of one M1 source strap left
       out) must fail lvs on the core.
     - ``signoff run`` faults: no_startup must fail spec:function; ns_via_missing must fail lvs.
   * - 12
     - high
     - On the extracted netlist the devices are renumbered and the inner nets flattened, so grouping by
       instance name puts every noise term under the bias, and inner-net nodesets point nowhere.
     - The noise budget groups terms by the nets on each device's terminals (M1 gate on NG, M2 gate on
       VCAS and drain on RFOUT, RL from VDD to RFOUT, the coils by their subcircuit) and fails on an
       empty group. The nodesets name only IREP and VCAS, which are nets of the core in both netlists.
     - ``tests/test_noise_budget.py`` (an extracted-style deck with M1 in two renumbered parts, and an
       empty group) passes. The noise bench prints the budget on the extracted core.
   * - 13
     - high
     - A model's gain compared with the .ac points it was fitted to agrees by construction, and a
       fault that only rescales the current cannot push IIP3 under -15 dBm.
     - The model bench compares the gain at each centre from a two-tone transient of the transistors
       (both bands at -44 dBm, as the function bench feeds them) with the same transient of the
       model, which the fit never sees. The fit failing its own residuals does not stop the bench, so
       a model that cannot follow the circuit shows in those rows. The fault that must move a model
       figure was sought among slips that break the linearity.
     - Rows model_gain_915 and model_gain_2440 are measured at five corners in ``signoff run``. No
       plausible slip was found that fails a model row (doc/notes/fault-iip3-candidates.md, through
       the model bench itself): the strongest drawable one, RL with two of four strips, gives
       -6.3 dBm at tt, a replica MR1 twelve times too wide gives -17.4 dBm at ss_cold with 1.4 dB of
       gain left, and the refitted model follows every candidate within 0.2 dB. The fault stays in
       signoff/pending as fault-model.
   * - 14
     - medium
     - Spreads and crossings on the schematic would describe a design that the extraction replaces, and
       the extracted core runs slower.
     - ``make spread`` and ``make crossings`` run on the extracted core and record their tables. The
       function bench, the longest, was timed at tt on the extracted core (302 s) and given a 20 ps step
       and an earlier enable edge (180 s).
     - doc/results/spread.md and doc/results/crossings.md.
   * - 13a
     - medium
     - Third-order products read by resampling the record onto a drifting grid sat on a floor about
       92 dB under the tones at the tone spacing, so a cubic's IIP3 read 4.7 dB low and its products
       rose 1.6 dB/dB.
     - The two-tone measurement integrates the linear interpolant exactly against each tone.
     - ``tests/test_model.py``: a cubic with a known a3/a1 gives the textbook IIP3 within 0.3 dB in
       both tone orders, twice the cubic 3 dB less, and the worse product sets IIP3 on either side.
   * - 13b
     - medium
     - The cubic fit held gm's change at the largest level within 90% either way, so a device in weak
       inversion, which expands by more, was clamped near -13 dBm whatever its real IIP3.
     - Expansion may add up to ten times gm, and the fit scans a grid over both signs before it
       refines. The healthy figures did not move.
     - ``tests/test_model.py`` (a strong known expansion is fitted back within 2%) and the replica
       candidates of doc/notes/fault-iip3-candidates.md.

Rows 13a and 13b were found in the work on finding 13 and are not numbered in the review.

Third review: the signed-off design
-----------------------------------

The signed-off design was run in a clean-clone CI run, checked at five held-out points on the
extracted core and read by one designer. Findings 20 to 22 concern the band switch of the third
band and were answered when it was drawn. Numbers follow the review. The states of rows 15 to 19
and 23 are those of the clean-clone CI run of .ci/run at revision 03eceab (915 s, empty HOME) and
of ``make iip3-check`` at the same revision. Rows 20 to 22 and 24 give the states of the CI run
named in the README, with band_switch drawn in. All are on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - 15
     - high
     - CI sat on the edge of a time-out. The wake bench at ss_cold took 29.7 minutes (signoff's limit
       on one run is 30 minutes) and the whole run 41 minutes against the 30-minute aim.
     - The wake bench is split into a tone-free run for the drain current and short tone runs for the
       gain and its 5 us reference, so no run keeps the 20 ps step over the whole 5.4 us.
     - The timed CI run in a clean clone, with no run over 10 minutes at its slowest corner and CI
       within 25 minutes. Passes: 15.3 minutes in all, the spec check 560 s, the faults 225 s, and
       the longest single run the wake bench at ss_cold, 225 s. The function bench was split the same
       way (doc/notes/bench-function-split.md), since it became the longest run.
   * - 16
     - high
     - The model's agreement rows could not fail. The linear fit was given the .ac at exactly both
       centres and the rows compare a linear -44 dBm transient, so at tt they lay 0.007 and 0.044 dB
       from the data of the fit.
     - The model's device parameters come from the operating point of the extracted amplifier, and the
       fit leaves out 10% either side of each centre.
     - The model bench at five corners in ``signoff run``, and a model test in which a card with gm 30%
       off fails the agreement figure. Both pass: the agreement errors are 0.03 to 0.33 dB at 915 MHz
       and 0.12 to 0.24 dB at 2.44 GHz, and the test's card with gm 0.7 or 1.3 times misses by more
       than 1 dB.
   * - 17
     - medium
     - The fitted parameters were degenerate (cgs 94.8 fF against 525 fF at M1's operating point at
       tt, gm 57.7 against 65.4 mS, gamma 2.37), so the cubic acted on a vgs that is not M1's. At
       ss_hot the transistors gave -5.1 dBm at -20 dBm a tone against the model's -2.0 dBm.
     - As 16. gm, gds, Cgs, Cgd and the junctions of M1 and M2 come from the operating point, the
       coils from their solved values, Cc and C1 as drawn at the corner's MIM capacitance, and only
       the wiring and gamma are fitted. At tt the card holds cgs 525 fF, cgd 173 fF and gm 65.5 mS.
     - The model bench, and ``make iip3-check`` at five corners (doc/results/iip3-check.md). The
       model bench passes. The IIP3 check was run: the model reads 0.3 to 3.0 dB above the
       transistors at -20 dBm a tone, and at ss_hot the transistors give -5.06 dBm with IM3 slopes of
       4.04 and 2.07 against the model's -2.06 dBm. The refit left the cubic's error where it was, and
       the datasheet gives both figures.
   * - 17a
     - medium
     - Found in the CI run at 50ee06c, after the fix of 16 and 17. With Cc and C1 at their typical
       values, the fitted couplings across them sat at zero at the low cap corners, and the model
       missed the notch between the bands by 3.15 dB at ff_hot and its own S11 at 915 MHz by 7.6 dB
       (-25.6 against -18.0 dB).
     - Cc and C1 are read from the op at the corner (about 12% low at ff_hot), their MIMs found by
       their nets in the extracted netlist (doc/notes/model-mim-corner.md).
     - The model bench in the CI run at 03eceab. Passes: the worst gain misfit over the grid is at
       most 0.38 dB at every corner, and the model's S11 is within 1.1 dB of the transistors'.
   * - 18
     - high
     - No planted circuit fault moves a model figure. No slip in the core fails the model rows, since
       the healthy IIP3 is 13 to 19 dB above the limit and the refitted model follows every slip on
       gain (doc/notes/fault-iip3-candidates.md).
     - The model prints its own gain, S11 and NF at both centres, held to the specification's limits
       in rows of the project's own. The planted fault ``rb_narrow`` draws RB of bias_gm in
       res_high_po_0p69 in place of res_high_po_2p85, in the schematic and the layout script. With it
       the core still passes DRC and LVS, and the ac bench on the extracted core at tt gives 7.97 dB
       of gain and -14.6 dB of S11 at 2.44 GHz at a supply current of 1.01 mA, against 17.70 dB and
       4.44 mA healthy (``signoff sim`` ac at tt on the patched tree).
     - ``signoff run`` faults, with ``rb_narrow`` failing the row model_own_gain_2440. Passes: the
       fault is caught, and the refitted model gives 7.77 dB at 2.44 GHz at tt against the
       transistors' 7.97 dB (model bench on a patched copy of the tree).
   * - 19
     - low
     - The datasheet named a machine path as its source, and two ideal 0 F capacitors for the MIM
       spread sat in the product netlist spice/guestband_lna.spice.
     - The datasheet names the command and revision of the run only, and reads the core's extent
       with KLayout's Python package. The spread capacitors moved to guestband_lna_spread in
       spice/guestband_lna_spread.spice, which only the ac and noise decks of ``make spread`` include.
     - ``tests/test_datasheet.py`` and ``tests/test_spread.py`` pass. The ac and noise benches give the
       same figures at tt as before, and one spread point at tt gives the figures of
       doc/results/spread.md (S11 at 2.44 GHz -17.74 dB with C1 11.5% high, extracted core).
       ``make datasheet`` from the CI run at 03eceab names that command and revision.
   * - 20
     - high
     - A switch across the tank with its source and drain at the gate bias is below threshold at
       1.62 V (its Vgs is about M1's own, with 0.8 V of source-body bias), so Ron would be hundreds of
       ohms and the GNSS state would neither match nor keep its noise figure.
     - MSW's source and drain sit at VSS behind the blocking MIMs CBA and CBB, held there by RHA and
       RHB, so its gate sees the whole VDD. The ac bench prints the on-resistance of 12 fingers from
       an op of one finger with 1 mV across it (switch_ron_ohm), which counts the kit's drain and
       source resistance that gds at Vds = 0 leaves out.
     - Ac bench and the rows at 1575.42 MHz with BAND high. Passes: switch_ron_ohm is 14.9, 20.0 and
       19.6 ohm at ss_cold, ss_hot and ff_hot_1v62, and the rows gain_1575, s11_1575 and nf_1575 are
       met at every corner (README results table).
   * - 21
     - high
     - The switch's capacitance to ground on NB and NG (NB swings about three times the incident wave
       at 2.44 GHz) takes S11 and the noise figure at 2.44 GHz, and one Ls cannot give 50 ohm in both
       states.
     - The sizing routine runs the extracted core in both BAND states and solves Lg, L1 and Ls for
       both, with the concurrent state held to its old acceptance and the GNSS state to -10 dB. The
       plan's 0.08 pF a node left out the met3 bottom plates of the blocking MIMs, which with 20 pF
       MIMs and a 110 um switch made the match fail in both states. The MIMs are now 7.3 pF, MSW
       60 um and C1 22 um (doc/notes/switch-blocking-mim-bottom-plate.md), and the switch cell was
       redrawn with shorter NB and NG runs.
     - ``tests/test_two_state.py`` and ``tests/test_two_state_run.py`` pass, and ``make match-check``
       passes on the extracted core. The price is about 0.9 to 1.3 dB of noise figure at 2.44 GHz
       with BAND low against the core without the switch. nf_2440 stays under its 5.5 dB limit at
       every corner, but the aim of no locked row more than 0.3 dB worse than before is missed for
       gain_2440 and nf_2440 (README results table).
   * - 22
     - medium
     - The blocking MIMs and their hold resistors break the wake: at wake NB and NG rise, the switch
       nodes follow and decay through the hold resistors, pulling the gate bias down through Rfeed.
     - MFA and MFB short the hold resistors while FC is high, so the blocking MIMs charge inside the
       one-shot. The MIMs then count in the one-shot's rule, and at ss_cold the charge through MF1
       took 0.53 us against a 0.56 us pulse, so C2 of lna_power grew from 14.9 to 18.3 um
       (doc/notes/power-one-shot-blocking-mims.md). The FC route to band_switch coupled 6 fF into NA
       and was moved (doc/notes/layout-core-fc-coupling.md).
     - Wake bench in both BAND states (rows wake_id, wake_gain, wake_id_gnss, wake_gain_gnss) and
       the band bench (rows band_id, band_vg). Passes: at ss_cold the pulse is 0.80 us against a
       charge time of 0.53 us (1.51 times), and the settle times are met at every corner in both
       states (README results table). The core grew from 28,176 to 48,697 um2, of which the eight
       MIM units of band_switch are about 8,100 um2.
   * - 23
     - high
     - Devices found by the position of their drain net miss half of them. Magic wrote 35 of M2's 70
       fingers with the drain on the cascode node and 70 of M1's 140 with the drain on NS, so the
       noise budget put M2 at 0.06 instead of about 0.12 at tt, and a fit from the operating point
       would take the cascode node's conductance from half of M2.
     - Devices are found by their gate net and the unordered pair of drain and source nets, with a
       test on swapped fingers. gamma is fitted after the network, away from the centres too.
     - ``tests/test_noise_budget.py`` and the model bench. Both pass. The noise bench at tt now puts
       M2 at 0.12 and the bias at 0.01 of F - 1 at 2.44 GHz.
   * - 24
     - high
     - Gating the wake bench's tone does not shorten it, because the 20 ps TMAX holds for the whole
       run (290,033 points at ss_cold, about 9.7 minutes even with long steps outside the windows).
     - As 15. The tone-free run takes long steps throughout, and the tone runs are short and start
       from its state.
     - The split wake bench timed at ss_cold, then the timed CI run. Passes: 4 min 56 s at ss_cold
       alone with the settle times of the single run (0.209 and 0.148 us), 225 s in the CI run.
       With band_switch drawn in, the wake bench at ss_cold takes 3 min 46 s for both BAND states
       run side by side, and the band bench 22 s.

Fourth review: the model's truth, and large signals
---------------------------------------------------

The design with band_switch drawn in was run at held-out large-signal points on the extracted core
and read by one designer, and one reviewer read the plan for large signals (findings 26 to 30, by
hand calculation). The states below are those of the CI run named in the README, with the model
bench, the large and large_gnss benches on the extracted core at five corners, and of
``make blocking`` and ``make iip3-check`` recorded in doc/results at the revision they name.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - 25
     - high
     - Nothing signed off was large-signal, yet one band's signal meets the full gain of the stage and
       can block the other. The model was an unbounded cubic, which at 915 MHz and -15 dBm gave
       1.16 V at RFOUT where the transistors clip.
     - Rows of the project's own on the extracted core at five corners, each gain change held within
       1 dB either way: 2.44 GHz under a 915 MHz CW at -30 dBm and the reverse, each band alone at
       -25 dBm, and 1575.42 MHz with BAND high under a -30 dBm CW at 915 MHz or 2.44 GHz
       (benches/large.sp and benches/large_gnss.sp). The model gained an output limit, agreement rows
       and ``make blocking``.
     - Rows block_2440_by_915, block_915_by_2440, compression_915, compression_2440,
       block_1575_by_915 and block_1575_by_2440. Passes: the largest change is -0.10 dB (2.44 GHz
       under the 915 MHz CW at ss_hot), and the two bands alone at -25 dBm move by -0.13 dB at most.
   * - 26
     - high
     - An input law anchored at M1's gm/Id has a positive third-order term against the fitted negative
       one, so it cannot give the 915 MHz compression, and without a limit its drain current runs to
       several times Id.
     - M1's law keeps exactly the fitted g3 (gm·v/sqrt(1 - 2(g3/gm)v²) for a negative g3) and its
       signal current is held within VDD/(2 RL) either way by a limit with no term of order 2 to 8, so
       the bench can check the law's third-order term against g3 (law_g3_ratio, fails beyond 10%). The
       plan's bounds, cut-off and the knee of M2 read from the op, were built first and missed by
       1.97 dB at tt: under a large tone the rectified current takes RFOUT's mean towards mid-rail and
       the stack conducts below the knee (the note on the model's output limit in doc/notes, three
       attempts).
     - Model bench and tests/test_model.py, where the stored ss_hot card fails the 915 MHz agreement
       by 2.11 dB with the limit moved out of reach and passes with 0.65 dB with it. Rows
       model_agree_915_m15 (met, 0.65 dB at worst) and model_agree_block_2440_m20 (pending: 1.26 dB at
       ss_hot, where the -20 dBm blocker takes RFOUT below the knee of M2, which the model does not
       hold, and within 0.20 dB at the other corners).
   * - 27
     - medium
     - "At most 1 dB" on a signed change passes every compression or every expansion, and references
       taken by different benches disagree in sign. 1575.42 MHz shares no short period with the
       blockers.
     - Every change is signed against a -44 dBm reference in the same deck, with the same step,
       window and reader, and held between -1 and +1 dB. The GNSS tone is read through a four-term
       Blackman-Harris window applied to the exact Fourier integral of the record, one blocker a run.
     - tests/test_post.py (changes of both signs in both orders, a lead-in off the op, short, missing
       and garbled records) and tests/test_measure.py (a tone read within 0.01% under a blocker 100
       times larger). Pass.
   * - 28
     - medium
     - The model bench's 10% bias guard would have failed every run with a -20 dBm blocker, whose
       rectified current raises the mean supply current by about 20%.
     - Every tone starts after a 2 ns tone-free lead-in, where the bias is checked against the op, and
       the rectified current is a printed figure.
     - Model bench and both large benches. Pass. The rectified current with the 915 MHz CW at -20 dBm
       is 5.7 to 27.7% of the op current (ss_cold the most), and 0.6 to 3.1% at -30 dBm.
   * - 29
     - medium
     - No CPU budget for the new runs, which at 10 ps would take about 10 minutes a corner.
     - 20 ps steps, checked once against 10 ps at ss_hot (changes within 0.03 dB), short 52 ns decks
       that share their reference, and each bench timed at ss_cold before it joined CI (the note on
       the large-signal benches in doc/notes).
     - The timed CI run. Passes: the clean-clone CI run at 4915517 took 15.6 minutes, with the spec
       check 577 s and the faults 240 s, and its longest single run was the wake bench at ss_cold
       (about 3 minutes by the times of its run folder). At ss_cold alone the large bench takes 64 s,
       large_gnss 39 s and the model bench 86 s. The first CI run with these benches failed the
       faults check, since the model bench stopped on a starved amplifier (the note on rb_narrow and
       the compression ladder in doc/notes).
   * - 30
     - medium
     - A blocking curve from 0.1 to 6 GHz would be the model's extrapolation over more than half its
       span, and the model has no BAND state.
     - ``make blocking`` draws the model's curve only over the span that transistor runs check, with
       the transistors run at each end and the model's error recorded beside it. The GNSS figures are
       transistor rows alone.
     - doc/results/blocking.md and doc/plots/blocking.png.
   * - 31
     - low
     - Row 3 still described the IIP3 check at two corners, and the corners plot and the datasheet
       were generated on a tree that was not the run's.
     - Row 3 follows the five-corner check. The plots and the datasheet are generated in the clean
       clone of the CI run, at its revision, and copied into the tree.
     - Reading doc/design_review.rst and the footers of doc/datasheet.md and its plots.
