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
wire loads on the core pins. Corners beyond the first check, mismatch closure, the layout of the core
and the Verilog-A model come next.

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

RESULTS_TABLE

## Match

The sizing routine (guestband/llc.py, run by `make match`) solves Lg, L1, C1 and Ls so that Zin is
50 + j0 ohm at both centres. The device enters as the two-port admittance of lna_cascode at its gate
and source, taken from a short .ac run of the cell at 4.2 mA with RL and the mixer load, so the Miller
current of Cgd through the cascode is counted. Cc, Cex, Rfeed, the wire loads of spice/wire_loads.spice
and the series and parallel loss of every coil are included. With C1 drawn at 20 by 20 um the run gives
Lg = 12.32 nH, L1 = 12.12 nH and Ls = 0.742 nH, a predicted S11 of -37.0 dB at 915 MHz and -34.2 dB at
2.44 GHz, and a worst S11 of -20.7 dB and -12.2 dB with Cc, C1 and Cex each moved by 11.5%. The gate
capacitance seen by the network is 1.14 pF at 915 MHz and 1.10 pF at 2.44 GHz.

## Headroom

Read from the on-state op of the whole amplifier (schematic), at the corners of the ac bench.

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

`make match` reruns the sizing routine, `make plots` remakes doc/plots/sweep_tt.png, and `make signoff`
runs the whole sign-off. CI (.ci/run) installs the Python packages, builds the netlists, checks that the
committed match values are what the routine gives, runs `make test` and `signoff run` on every
configuration in signoff/, and prints signoff/pending.

## Open items

Each item not yet met or built stands in signoff/pending with its reason, and CI prints that list.
