# guestband_lna

guestband_lna is a concurrent dual-band low-noise amplifier hard macro on SKY130 for the radio of a
wearable health patch. One inductively degenerated nfet_01v8 cascode receives the 915 MHz and the
2.44 GHz ISM bands at the same time. An LLC network, the gate coil Lg in series with a parallel L1-C1
tank, makes the input real and 50 ohm at both band centres with the loss of every coil counted. A
res_high_po load drives the 100 fF input of the mixer. A constant-gm beta multiplier sets the drain
current through a cascoded replica, so gm·Ls/Cgs and with it the match hold over temperature. In sleep
every branch is off, and a one-shot after the enable edge closes fast-charge switches around the slow
bias and coupling nodes.

The whole circuit is in transistors and simulated as schematics, with junction areas and estimated
wire loads on the core pins. The crossings outside CI, the layout of the core and the Verilog-A model
come next.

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
| RFOUT | output | to the mixer gate (100 fF), DC near VDD less 0.62 V at tt |

| Cell | Source | Contents |
|---|---|---|
| lna_cascode | xschem/lna_cascode.sch | M1 (700 um, L 0.15), M2 (350 um), gate-source MIM Cex |
| lna_load | xschem/lna_load.sch | RL, four res_high_po_5p73 strips in parallel, about 150 ohm |
| match_caps | xschem/match_caps.sch | Cc (9.1 pF) and C1 (0.81 pF), cap_mim_m3_1 |
| bias_gm | xschem/bias_gm.sch | beta multiplier with RB in res_high_po, level-sensitive start-up, sleep switches |
| bias_mirror | xschem/bias_mirror.sch | cascoded replica of M1 (N = 28), Rfeed, VCAS generator, fast-charge switches |
| lna_power | xschem/lna_power.sch | EN deglitch, one-shot on a mirror of the bias current, ENI/ENIB and FC/FCB drivers |
| guestband_core | spice/guestband_core.spice | the six leaf cells, the unit to be drawn |
| coil | spice/coil.spice | L with a series and a parallel resistor, Q of 10 at both band centres |
| guestband_lna | spice/guestband_lna.spice | the core with Lg, L1 and Ls and the estimated wire loads |

The cells are described in doc/cells/. The coil values and the coil loss constants are written by the
sizing routine into spice/match_values.spice, which says that it is generated.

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

The sizing routine (guestband/llc.py, run by `make match`) solves Lg, L1, C1 and Ls so that Zin is
50 + j0 ohm at both centres. The device enters as the two-port admittance of lna_cascode at its gate
and source, taken from a short .ac run of the cell at 4.2 mA with RL and the mixer load, so the Miller
current of Cgd through the cascode is counted. Cc, Cex, Rfeed, the wire loads of spice/wire_loads.spice
and the series and parallel loss of every coil are included. With C1 drawn at 20 by 20 um the run gives
Lg = 12.31 nH, L1 = 12.14 nH and Ls = 0.700 nH, a predicted S11 of -36.8 dB at 915 MHz and -34.0 dB at
2.44 GHz, and a worst S11 of -20.7 dB and -12.2 dB with Cc, C1 and Cex each moved by 11.5%. The gate
capacitance seen by the network is 1.13 pF at 915 MHz and 1.10 pF at 2.44 GHz. The whole amplifier
lands at -24.1 dB and -39.2 dB at tt (ac bench), since the bias network and the real bias point differ
a little from the cell run.

## Headroom

Read from an op of the ac bench's deck at each corner (the run.sp that `signoff sim` writes for that
bench), on the schematic.

| Corner | Supply current (mA) | RFOUT (V) | M1 drain (V) | M2 drain-source (V) | VCAS (V) | M1 gate (V) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4.41 | 1.192 | 0.381 | 0.810 | 1.205 | 0.749 |
| ss_cold, 1.62 V, -40 C | 3.16 | 1.137 | 0.297 | 0.840 | 1.159 | 0.799 |
| ss_hot, 1.62 V, 85 C | 4.23 | 0.937 | 0.406 | 0.531 | 1.264 | 0.749 |
| ff_hot, 1.98 V, 85 C | 6.12 | 1.234 | 0.465 | 0.769 | 1.258 | 0.707 |

The tightest stack is at ss_hot, where RL is at its high corner. M2 still has 0.53 V across it, which
leaves room for the 915 MHz swing (about 25 dB of gain on a -44 dBm tone in the function bench).

## Use

The project needs the `signoff` command of this machine, ngspice 45, xschem and the SKY130 kit under
$PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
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
`make match` reruns the sizing routine, `make plots` remakes doc/plots/sweep_tt.png, and `make signoff`
runs the whole sign-off. CI (.ci/run) makes the same build/venv, builds the netlists, checks that the
committed match values are what the routine gives, runs `make test` and `signoff run` on every
configuration in signoff/, and prints signoff/pending.

## Open items

Each item not yet met or built stands in signoff/pending with its reason, and CI prints that list.
