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
specification is judged on its extracted netlist (capacitance only) at five corners. The Verilog-A
model and the datasheet come next.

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

## Results

The table is spec/table.md of `signoff run signoff/guestband_lna.toml` on this revision (the CI run of
.ci/run in a clean clone). Every figure comes from the schematic, with junction areas and the estimated
wire loads of spice/wire_loads.spice, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C) and ff_hot (1.98 V, 85 C). Worst is the worst corner, and the mismatch rows are 30 fixed-seed
samples at tt. No layout is extracted yet. The model rows are not measured, because the Verilog-A model
is not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 915 MHz, mixer load over incident wave | at least 10 | 25.676 | dB | ff_hot | 25.676 | 27.241 | met on the schematic |
| Gain at 2.44 GHz, mixer load over incident wave | at least 10 | 14.149 | dB | ff_hot | 14.149 | 15.65 | met on the schematic |
| S11 at 915 MHz | at most -7 | -17.853 | dB | ss_cold | -42.937 | -17.853 | met on the schematic |
| S11 at 2.44 GHz | at most -7 | -12.53 | dB | ff_hot | -39.162 | -12.53 | met on the schematic |
| Noise figure at 915 MHz (.noise, 290 K source) | at most 5.5 | 2.6488 | dB | ss_hot | 1.8806 | 2.6488 | met on the schematic |
| Noise figure at 2.44 GHz (.noise, 290 K source) | at most 5.5 | 5.4688 | dB | ff_hot | 3.9975 | 5.4688 | met on the schematic |
| Least Rollett K, 0.1 to 10 GHz | at least 1 | 2.676 |  | ff_hot | 2.676 | 3.9086 | met on the schematic |
| Greatest \|delta\|, 0.1 to 10 GHz | at most 1 | 0.64861 |  | ss_hot | 0.58438 | 0.64861 | met on the schematic |
| Enabled supply current | at most 5.5 | 4.4091 | mA | tt | 4.4091 | 4.4091 | met on the schematic |
| Disabled supply current | at most 1 | 0.011369 | uA | ff_hot | 0.00020663 | 0.011369 | met on the schematic |
| Wake-up, drain current within 2% of its 5 us value | at most 1 | 0.24303 | us | ss_cold | 0.096721 | 0.24303 | met on the schematic |
| Wake-up, 2.44 GHz gain within 1 dB of its 5 us value | at most 1 | 0.26557 | us | tt | 0.1082 | 0.26557 | met on the schematic |
| Drain current after a slow supply ramp with EN high, over the on-state op | at least 0.98, at most 1.02 | 0.99998 |  | tt | 0.99998 | 1 | met on the schematic |
| Whole amplifier, lesser band gain, both tones, 1 us after enable, typical | at least 10 | 15.513 | dB | tt | 15.513 | 15.513 | met on the schematic |
| Whole amplifier, lesser band gain, both tones, 1 us after enable | at least 10 | 14.155 | dB | ff_hot | 14.155 | 15.605 | met on the schematic |
| Gain at 915 MHz, mismatch, mean less 3 sigma | at least 10 | 26.326 | dB | tt, 3sigma of 30 samples | 26.326 | 27.165 | met on the schematic |
| Gain at 2.44 GHz, mismatch, mean less 3 sigma | at least 10 | 15.1 | dB | tt, 3sigma of 30 samples | 15.1 | 15.986 | met on the schematic |
| Enabled supply current, mismatch, mean plus 3 sigma | at most 5.5 | 4.8804 | mA | tt, 3sigma of 30 samples | 3.9592 | 4.8804 | met on the schematic |
| IIP3 at 2.44 GHz, model two-tone run | at least -15 |  | dBm |  |  |  | not measured |
| Model against transistors, gain error at 915 MHz | at most 1 |  | dB |  |  |  | not measured |
| Model against transistors, gain error at 2.44 GHz | at most 1 |  | dB |  |  |  | not measured |
| S11 at 915 MHz, stretch | at most -10 | -24.078 | dB | tt | -24.078 | -24.078 | met on the schematic (stretch) |
| S11 at 2.44 GHz, stretch | at most -10 | -39.162 | dB | tt | -39.162 | -39.162 | met on the schematic (stretch) |
| Noise figure at 915 MHz, stretch | at most 4 | 2.1526 | dB | tt | 2.1526 | 2.1526 | met on the schematic (stretch) |
| Noise figure at 2.44 GHz, stretch | at most 4 | 4.5417 | dB | tt | 4.5417 | 4.5417 | missed on the schematic (stretch) |
| Re-wake, drain current within 2% of its 5 us value after EN low for 1, 5 and 50 ns | at most 1 | 0.26557 | us | ss_cold low_ns=50 | 0 | 0.26557 | met on the schematic |

The noise figure at 2.44 GHz binds. The noise bench also prints the share of each group of elements in
F - 1 (from the element terms of the same .noise run, referred to a 290 K source):

| Corner | Coils | M1 | M2 | RL | Bias and switches | NF (dB) |
|---|---|---|---|---|---|---|
| tt | 0.61 | 0.90 | 0.15 | 0.17 | 0.01 | 4.54 |
| ss_cold | 0.43 | 0.78 | 0.15 | 0.14 | 0.01 | 4.00 |
| ss_hot | 0.66 | 1.25 | 0.27 | 0.20 | 0.01 | 5.30 |
| ff_hot | 0.87 | 1.22 | 0.15 | 0.26 | 0.02 | 5.47 |

The margin at ff_hot is 0.03 dB on the schematic. The extracted core will add capacitance at NG and
NS, so this row needs more room before the layout is signed off. The coil loss and M1 dominate, and
at ff_hot the low MIM corner also detunes the 2.44 GHz match (S11 -12.5 dB there), which raises the
coil share.

![Gain, S11 and noise figure against frequency](doc/plots/sweep_tt.png)

The curves come from the sweep bench at tt on the schematic (`make plots`, which runs `signoff sim`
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

The project needs the `signoff` command of this machine, ngspice 45, xschem, Magic, KLayout (for the
picture only) and the SKY130 kit under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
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
`make layout` draws the core, `make match` reruns the sizing routine on the extracted core,
`make plots` remakes doc/plots/sweep_tt.png, and `make signoff` runs the whole sign-off. Three runs are
too long for CI and record their tables instead: `make explore` (the noise-margin sweep on the
schematic, doc/notes/noise-margin-sweep.md), `make spread` (the ac and noise benches with Cc and C1
moved by 11.5%, doc/results/spread.md) and `make crossings` (every bench at 18 crossings of process,
supply, temperature and passives, doc/results/crossings.md). CI (.ci/run) makes the same build/venv,
builds the netlists and the layout, checks that the committed match values are what the routine gives
for the extracted core, runs `make test` and `signoff run` on every configuration in signoff/, and
prints signoff/pending.

## Open items

Each item not yet met or built stands in signoff/pending with its reason, and CI prints that list.
