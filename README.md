# guestband_lna

guestband_lna is a concurrent dual-band low-noise amplifier hard macro on SKY130 for the radio of a
wearable health patch. One inductively degenerated nfet_01v8 cascode receives the 915 MHz and the
2.44 GHz ISM bands at the same time. An LLC network, the gate coil Lg in series with a parallel L1-C1
tank, makes the input real and 50 ohm at both band centres with the loss of every coil counted. A
res_high_po load drives the 100 fF input of the mixer. A constant-gm beta multiplier sets the drain
current through a cascoded replica, so gm·Ls/Cgs and with it the match hold over temperature. In sleep
every branch is off, and a one-shot after the enable edge closes fast-charge switches around the slow
bias and coupling nodes.

The core (every block but the three coils) is drawn in Magic by Tcl scripts and every row of the
specification is judged on its extracted netlist (capacitance only) at five corners. A Verilog-A model
(model/guestband_lna.va, compiled by OpenVAF) carries the gain, the input match, the noise and a cubic
term. The model bench refits it at every corner from short runs of the extracted amplifier, and the
IIP3 row is taken on it. The datasheet is doc/datasheet.md.

## Block diagram

```
 EN ─► lna_power ─(ENI, FC)─► bias_gm ─IREP, IVC─► bias_mirror ─────── VCAS ─────┐
                   ◄── ITM ──┘                        │                          │
              ┌──────────── Rfeed ────────────────────┘                          │
              ▼                                                                  ▼
 RFIN ─┤Cc├── NA ─[Lg]─ NB ─┬─[L1]─┬─ NG ─► M1 ─────────────────────────────► M2 ──┬── RFOUT ─► 100 fF mixer
                            └─┤C1├─┘        │ NS                                     │
                                           [Ls]                                     [RL] lna_load
                                            │                                        │
                                           VSS                                      VDD
```

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |
| EN | input | 1.8 V CMOS, high enables, deglitched inside (about 5 ns) |
| RFIN | input | 50 ohm port, AC-coupled inside by Cc |
| RFOUT | output | to the mixer gate (100 fF), DC near VDD less 0.61 V at tt |
| NA, NB, NG, NS | analog | the coil pins: Lg from NA to NB, L1 from NB to NG, Ls from NS to VSS |

| Cell | Source | Contents |
|---|---|---|
| lna_cascode | xschem/lna_cascode.sch | M1 (700 um, L 0.15), M2 (350 um) |
| lna_load | xschem/lna_load.sch | RL, four res_high_po_5p73 strips in parallel, about 150 ohm |
| match_caps | xschem/match_caps.sch | Cc (5.5 pF) and C1 (1.17 pF), cap_mim_m3_1 |
| bias_gm | xschem/bias_gm.sch | beta multiplier with RB in res_high_po, level-sensitive start-up, sleep switches |
| bias_mirror | xschem/bias_mirror.sch | cascoded replica of M1 (N = 28), Rfeed, VCAS generator, fast-charge switches |
| lna_power | xschem/lna_power.sch | EN deglitch, one-shot on a mirror of the bias current, ENI/ENIB and FC/FCB drivers |
| guestband_core | spice/guestband_core.spice | the six leaf cells, the drawn unit |
| coil | spice/coil.spice | L with a series and a parallel resistor, Q of 10 at both band centres |
| guestband_lna | spice/guestband_lna.spice | the core with Lg, L1 and Ls |

Each leaf has its layout script in layout/ (the same name with .tcl), and layout/guestband_core.tcl
places the six as subcells of guestband_core and wires them. The cells are described in doc/cells/. The coil values and the coil loss constants are written by the
sizing routine into spice/match_values.spice, which says that it is generated.

## Layout

![The drawn core](doc/plots/layout.png)

`make layout` runs the scripts in Magic and writes build/layout/guestband_core.gds; `make layout-plot`
remakes the picture above with KLayout. The core is 291.1 by 96.8 um, 28,176 um2 (the lvs figure of
`signoff run signoff/guestband_core.toml`). One row on a shared VSS strap holds, from the left, the
enable logic, the beta multiplier, the replica bias, the cascode and the load, with routing gaps
between them. match_caps sits above, upside down, so the NA and NG plates face the row. The replica
MR1/MR2 sits at the right edge of bias_mirror with the same 5 um fingers and orientation as M1 at the
left edge of lna_cascode, 12 um away. M1 and M2 share one guard ring, the bias cells have their own,
and the beta-multiplier pair and the PMOS mirrors are common-centroid arrays with dummies. Signals
run on met3 (vertical, in the gaps) and met4 (horizontal, over cells without met4), and VDD on a met5
bus. `signoff run signoff/guestband_core.toml` passes DRC (KLayout's deck and Magic's rules), LVS,
extraction, the core's own row (its enabled current with the coils' DC path shorted) and the planted
layout fault.

What the drawn core does not yet carry into the figures:

- Extraction is capacitance only. The gate resistance of M1 (about 4 ohm, estimated from the poly
  sheet resistance with each 5 um finger contacted at one end) and the resistance of the NS straps
  (about 0.3 ohm) are not simulated. By hand, 4 ohm in series with the 50 ohm source adds roughly
  0.1 to 0.2 dB to the 2.44 GHz noise figure.
- Antenna rules are not run by the sign-off. The top plate of C1 in lna_power on the Schmitt-trigger
  gates was estimated at a ratio of about 110 and has not been checked against the kit's rules.
- In the PMOS mirror of bias_gm, MP1 and MP2 share the centre column but their centroids are about
  2.7 um apart in y, since a 3-unit device cannot be point-symmetric in two rows of seven.

## Results

The table is spec/table.md of `signoff run signoff/guestband_lna.toml` in the CI run of .ci/run in a
clean clone at revision 27461e5 (27.9 minutes in all, with an empty HOME). Every transistor figure
comes from the extracted core (capacitance only, as `signoff extract` writes it) with the three coils
of spice/coil.spice, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot
(1.98 V, 85 C) and ff_hot_1v62 (1.62 V, 85 C). The IIP3 row comes from the model, fitted at each
corner to the extracted amplifier, and the two agreement rows set the model against the extracted
amplifier. Worst is the worst corner, and the mismatch rows are 30 fixed-seed samples at tt. Both
configurations end in SIGNOFF PASS, and the planted faults no_startup (spec:function) and
ns_via_missing (lvs of the core) are caught. The planted fault that must move a model figure is not
built (see Open items), which the verdict does not cover.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 915 MHz, mixer load over incident wave | at least 10 | 24.946 | dB | ff_hot_1v62 | 24.946 | 27.094 | met |
| Gain at 2.44 GHz, mixer load over incident wave | at least 10 | 15.844 | dB | ff_hot_1v62 | 15.844 | 17.721 | met |
| S11 at 915 MHz | at most -7 | -17.754 | dB | ss_cold | -24.213 | -17.754 | met |
| S11 at 2.44 GHz | at most -7 | -16.512 | dB | ss_cold | -26.069 | -16.512 | met |
| Noise figure at 915 MHz (.noise, 290 K source) | at most 5.5 | 3.1908 | dB | ss_hot | 2.2986 | 3.1908 | met |
| Noise figure at 2.44 GHz (.noise, 290 K source) | at most 5.5 | 3.8709 | dB | ff_hot_1v62 | 2.7381 | 3.8709 | met |
| Least Rollett K, 0.1 to 10 GHz | at least 1 | 1.9327 |  | ff_hot_1v62 | 1.9327 | 3.0024 | met |
| Greatest \|delta\|, 0.1 to 10 GHz | at most 1 | 0.7356 |  | ss_hot | 0.64908 | 0.7356 | met |
| Enabled supply current | at most 5.5 | 4.4366 | mA | tt | 4.4366 | 4.4366 | met |
| Disabled supply current | at most 1 | 0.012842 | uA | ff_hot | 0.00048272 | 0.012842 | met |
| Wake-up, drain current within 2% of its 5 us value | at most 1 | 0.20861 | us | ss_cold | 0.09918 | 0.20861 | met |
| Wake-up, 2.44 GHz gain within 1 dB of its 5 us value | at most 1 | 0.31475 | us | tt | 0.059016 | 0.31475 | met |
| Drain current after a slow supply ramp with EN high, over the on-state op | at least 0.98, at most 1.02 | 1 |  | ss_hot | 1 | 1 | met |
| Whole amplifier, lesser band gain, both tones, 1 us after enable, typical | at least 10 | 17.6 | dB | tt | 17.6 | 17.6 | met |
| Whole amplifier, lesser band gain, both tones, 1 us after enable | at least 10 | 15.793 | dB | ff_hot_1v62 | 15.793 | 17.6 | met |
| Gain at 915 MHz, mismatch, mean less 3 sigma | at least 10 | 26.423 | dB | tt, 3sigma of 30 samples | 26.423 | 27.211 | met |
| Gain at 2.44 GHz, mismatch, mean less 3 sigma | at least 10 | 17.259 | dB | tt, 3sigma of 30 samples | 17.259 | 18.043 | met |
| Enabled supply current, mismatch, mean plus 3 sigma | at most 5.5 | 4.8093 | mA | tt, 3sigma of 30 samples | 3.9985 | 4.8093 | met |
| IIP3 at 2.44 GHz, model two-tone run | at least -15 | -1.9881 | dBm | ss_hot | -1.9881 | 4.1834 | met |
| Model against transistors, gain error at 915 MHz | at most 1 | 0.013221 | dB | ss_hot | 0.0057594 | 0.013221 | met |
| Model against transistors, gain error at 2.44 GHz | at most 1 | 0.036061 | dB | ss_cold | 0.022973 | 0.036061 | met |
| S11 at 915 MHz, stretch | at most -10 | -24.213 | dB | tt | -24.213 | -24.213 | met (stretch) |
| S11 at 2.44 GHz, stretch | at most -10 | -26.069 | dB | tt | -26.069 | -26.069 | met (stretch) |
| Noise figure at 915 MHz, stretch | at most 4 | 2.4989 | dB | tt | 2.4989 | 2.4989 | met (stretch) |
| Noise figure at 2.44 GHz, stretch | at most 4 | 3.1799 | dB | tt | 3.1799 | 3.1799 | met (stretch) |
| Re-wake, drain current within 2% of its 5 us value after EN low for 1, 5 and 50 ns | at most 1 | 0.25205 | us | ss_cold low_ns=50 | 0 | 0.25205 | met |

The noise bench also prints the share of each group of elements in F - 1 at 2.44 GHz (from the element
terms of the same .noise run, referred to a 290 K source). The groups follow the nets on each device's
terminals, since the extracted devices are renumbered:

| Corner | Coils | M1 | M2 | RL | Bias, switches and dummies | NF (dB) |
|---|---|---|---|---|---|---|
| tt | 0.42 | 0.44 | 0.06 | 0.09 | 0.07 | 3.18 |
| ss_cold | 0.31 | 0.37 | 0.06 | 0.08 | 0.07 | 2.74 |
| ss_hot | 0.47 | 0.60 | 0.10 | 0.11 | 0.12 | 3.81 |
| ff_hot | 0.54 | 0.54 | 0.06 | 0.13 | 0.07 | 3.69 |
| ff_hot_1v62 | 0.54 | 0.59 | 0.07 | 0.14 | 0.09 | 3.87 |

The coils and M1 still carry most of F - 1. The match change that won the margin on the schematic
(C1 above the free solve, no Cex) is described in doc/notes, with the sweep that chose it
(`make explore`). The spread of Cc and C1 (`make spread`) and the 18 crossings (`make crossings`) are
recorded in doc/results/.

![Gain, S11 and noise figure against frequency](doc/plots/sweep_tt.png)

The curves come from the sweep bench at tt on the extracted core (`make plots`, which runs `signoff sim`
for that bench and guestband/plots.py). The dashed lines are the limits of the specification.

## Match

The sizing routine (guestband/sizing.py and guestband/llc.py, run by `make match`) solves Lg, L1 and
Ls for the drawn core as extracted. A short ngspice run of build/extracted/guestband_core.spice at tt,
biased by its own bias network with 1 H feeds in place of the coils, gives the five-port admittance
of the core at RFIN, NA, NB, NG and NS at both centres, so Cc, C1, the feed resistor, the Miller
current of M1 and every wiring and bottom-plate capacitance are in it. With the three coils (their
series and parallel loss counted) the routine fits S11 at both centres by least squares. C1 is drawn
at 24 by 24 um, well above the value of a perfect match at both centres (about 0.64 pF), because the
tank then resonates near 1.3 GHz and its loss at 2.44 GHz falls (the note on the nominal-null match in doc/notes). The
routine accepts the fit when S11 is -15 dB or less at both centres and -10 dB or less with Cc and C1
each moved by 11.5%. The run gives Lg = 9.88 nH, L1 = 11.37 nH and Ls = 0.523 nH, S11 of -24.1 dB and
-26.5 dB, and -16.4 dB at both centres at worst over the spread. `make match-check` in CI fails when
spice/match_values.spice differs from what the routine gives for the core as now extracted.

## Headroom

Read from an op of the ac bench's deck at each corner (the run.sp that `signoff run` writes for that
bench), on the extracted core.

| Corner | Supply current (mA) | RFOUT (V) | M1 drain (V) | M2 drain-source (V) | VCAS (V) | M1 gate (V) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4.44 | 1.188 | 0.381 | 0.806 | 1.205 | 0.749 |
| ss_cold, 1.62 V, -40 C | 3.16 | 1.137 | 0.297 | 0.840 | 1.161 | 0.801 |
| ss_hot, 1.62 V, 85 C | 4.23 | 0.937 | 0.407 | 0.530 | 1.265 | 0.749 |
| ff_hot, 1.98 V, 85 C | 6.17 | 1.228 | 0.463 | 0.765 | 1.255 | 0.707 |
| ff_hot_1v62, 1.62 V, 85 C | 5.63 | 0.936 | 0.417 | 0.519 | 1.222 | 0.706 |

The tightest stack is at ff_hot_1v62, where M2 has 0.52 V across it, and ss_hot, where RL is at its
high corner (0.53 V). That still leaves room for the 915 MHz swing of the function bench.

## Use

The project needs the `signoff` command of this machine, ngspice 45, OpenVAF, xschem, Magic, KLayout
(for the picture only) and the SKY130 kit under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in signoff/pending, which is not a sign-off.

The main job runs the whole amplifier at typical, both tones at once, 1 us after the enable edge:

```
make sim
```

The tests of the sizing routine and the measurements:

```
make test
```

Both commands do their own set-up: the first run makes a project-local Python in build/venv with the
packages pinned in requirements.txt (about half a minute), and the benches' post scripts run in it.
`make layout` draws the core, `make model` compiles the Verilog-A model, `make match` reruns the
sizing routine on the extracted core, `make plots` remakes doc/plots/sweep_tt.png, and `make signoff`
runs the whole sign-off. `make datasheet` remakes doc/datasheet.md and its plots from the last
`make signoff` (or from another run's build/signoff, given as `DATASHEET_SIGNOFF=...`), and runs the
sweep bench at the five corners for its curves. `make s2p` writes a Touchstone file of the extracted
amplifier (no mixer load, 50 ohm ports) at each corner into build/s2p. xschem/guestband_lna.sym places
the amplifier in a user's schematic. Four runs are too long for CI and record their tables instead:
`make explore` (the noise-margin sweep on the schematic, doc/notes/noise-margin-sweep.md),
`make spread` (the ac and noise benches with Cc and C1 moved by 11.5%, doc/results/spread.md),
`make crossings` (every bench at 18 crossings of process, supply, temperature and passives,
doc/results/crossings.md) and `make iip3-check` (two-tone runs of the extracted amplifier against the
model at tt and ss_cold, doc/results/iip3-check.md). CI (.ci/run) makes the same build/venv, builds
the netlists, the layout and the model, checks that the committed match values are what the routine
gives for the extracted core, runs `make test` and `signoff run` on every configuration in signoff/,
and prints signoff/pending.

## Model

model/guestband_lna.va is the amplifier with its coils as a two-port (RFIN, RFOUT and VSS). It holds
the LLC network with the coils' loss, the shunt capacitances of the core's pins, Cgs and Cgd of M1,
the drain current gm·vgs + g3·vgs³ into the cascode source, M2 as a conductance with its source
capacitance and output conductance, and RL with the output capacitance. The drain current and every
resistor carry white noise at the simulation temperature, the drain's scaled by a fitted gamma. The
model carries the signal about the bias point only, so RFOUT sits at 0 V in it. `make model` compiles
it into build/model/guestband_lna.osdi, which a deck loads with `pre_osdi` in its control block.

The model bench (guestband/model.py, a command bench) does at each corner:

- one ngspice run of the extracted amplifier through the sign-off's header and netlist: .noise at
  both centres, .ac from 0.6 to 3.2 GHz with the voltages at RFIN, NA, NB, NG, NS and RFOUT, a
  40 ns transient with both tones at -44 dBm, and 30 ns transients at 2.44 GHz alone at -25 and
  -15 dBm;
- a least-squares fit of the linear network and gamma to the node voltages and the output noise, and
  of g3 to the 2.44 GHz gain at the three levels (a describing function of the cubic);
- one run of the compiled model: the same .noise, .ac and two-tone transient, then two tones at 2.435
  and 2.445 GHz for 200 ns at 30 and 20 dB under the IIP3 that the cubic alone predicts.

It prints iip3_2440_dbm at the lower level, after checking that the products rise 3:1 and the tones
1:1 between the levels, and gain_err_915_db and gain_err_2440_db, the gain at each centre of the
transistors' two-tone transient against the same transient of the model. The fit never sees those
transients. It exits non-zero when a run, a file or the fit fails. It takes about a minute a corner.

At each corner the CI run above printed (gain figures from the two-tone transients, NF from .noise):

| Corner | IIP3 (dBm) | IM3 slope | Gain error 915 MHz / 2.44 GHz (dB) | Worst gain misfit, 0.6 to 3.2 GHz (dB) | NF 915 MHz, transistors / model (dB) | NF 2.44 GHz, transistors / model (dB) |
|---|---|---|---|---|---|---|
| tt | +3.32 | 3.09 | 0.013 / 0.032 | 0.069 | 2.50 / 2.76 | 3.18 / 3.04 |
| ss_cold | +4.18 | 3.10 | 0.009 / 0.036 | 0.096 | 2.30 / 2.55 | 2.74 / 2.62 |
| ss_hot | -1.99 | 3.10 | 0.013 / 0.035 | 0.100 | 3.19 / 3.54 | 3.81 / 3.63 |
| ff_hot | +1.38 | 3.07 | 0.009 / 0.023 | 0.046 | 2.65 / 2.82 | 3.69 / 3.62 |
| ff_hot_1v62 | +1.22 | 3.07 | 0.006 / 0.024 | 0.042 | 2.69 / 2.81 | 3.87 / 3.83 |

The amplifier is far more linear than the plan's estimate of -12 dBm: at -25 dBm the gate-source swing
of M1 is about 21 mV, and the source coil's feedback lowers the products further. ss_hot is the worst
corner, with RFOUT at 0.94 V (as at ff_hot_1v62) and RL at its high corner. The model's noise
figure is within 0.35 dB of the transistors', since one gamma serves both centres. `make iip3-check`
(doc/results/iip3-check.md, revision a69f702) ran two tones through the extracted amplifier at tt and
ss_cold: IIP3 +2.1 and +2.5 dBm at -20 dBm a tone, with the model 1.2 and 1.7 dB above them, so the
model reads somewhat high but the row's margin is 13 dB at the worst corner.

## Open items

Each item not yet met or built stands in signoff/pending with its reason, and CI prints that list.
One item stands there now:

- fault-model, the planted circuit fault that must move a figure of the model. The healthy model's
  IIP3 is 13 to 19 dB above the limit (-2.0 dBm at ss_hot to +4.2 dBm at ss_cold), and no slip tried
  in the core fails a model row. The strongest that can be drawn (RL with two of its four strips)
  gives -6.3 dBm, only a replica MR1 twelve times too wide gets under -15 dBm (at ss_cold, with
  almost no gain left), and the refitted model follows every candidate within 0.2 dB on gain. The
  candidates, their figures and the method are in doc/notes/fault-iip3-candidates.md.
