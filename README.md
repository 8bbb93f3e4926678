# guestband_lna

guestband_lna is a concurrent dual-band low-noise amplifier hard macro on SKY130 for the radio of a
wearable health patch. One inductively degenerated nfet_01v8 cascode receives the 915 MHz and the
2.44 GHz ISM bands at the same time. An LLC network, the gate coil Lg in series with a parallel L1-C1
tank, makes the input real and 50 ohm at both band centres with the loss of every coil counted. A
res_high_po load drives the 100 fF input of the mixer. A constant-gm beta multiplier sets the drain
current through a cascoded replica, so gm·Ls/Cgs and with it the match hold over temperature. In sleep
every branch is off, and a one-shot after the enable edge closes fast-charge switches around the slow
bias and coupling nodes.

A BAND pin retunes the same input for GNSS L1. With BAND high a switch (band_switch) shorts the
L1-C1 tank through two blocking MIMs, which turns the LLC network into the single-band match of
an inductively degenerated stage that covers 1575.42 MHz (GPS L1, Galileo E1, BeiDou B1 at
1561 MHz).
With BAND low the switch is open and the amplifier receives 915 MHz and 2.44 GHz at once, which
is the state the specification covers. The EU SRD band at 868 MHz and the medical body-area band
at 2.36 to 2.40 GHz lie inside the BAND-low match and have rows of their own.

The core (every block but the three coils) is drawn in Magic by Tcl scripts and every row of the
specification is judged on its extracted netlist (capacitance only) at five corners. A Verilog-A model
(model/guestband_lna.va, compiled by OpenVAF) carries the gain, the input match, the noise and a cubic
term. The model bench refits it at every corner from short runs of the extracted amplifier, and the
IIP3 row is taken on it. The datasheet is doc/datasheet.md.

## Block diagram

```
 EN ─► lna_power ─(ENI, FC)─► bias_gm ─IREP, IVC─► bias_mirror ─────── VCAS ──────────┐
                   ◄── ITM ──┘                        │                               │
              ┌──────────── Rfeed ────────────────────┘                               │
              ▼                                                                       ▼
 RFIN ─┤Cc├── NA ─[Lg]─ NB ─┬─────[L1]─────┬─ NG ─► M1 ─────────────────────────────► M2 ──┬── RFOUT ─► 100 fF mixer
                            ├─────┤C1├─────┤        │ NS                                   │
                            └─band_switch──┘       [Ls]                                   [RL] lna_load
                                   ▲                │                                      │
 BAND ─────────────────────────────┘               VSS                                    VDD
```

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |
| EN | input | 1.8 V CMOS, high enables, deglitched inside (about 5 ns) |
| BAND | input | 1.8 V CMOS, static, must be driven: low receives 915 MHz and 2.44 GHz at once, high receives 1575.42 MHz alone |
| RFIN | input | 50 ohm port, AC-coupled inside by Cc |
| RFOUT | output | to the mixer gate (100 fF), DC near VDD less 0.61 V at tt |
| NA, NB, NG, NS | analog | the coil pins: Lg from NA to NB, L1 from NB to NG, Ls from NS to VSS |

| Cell | Source | Contents |
|---|---|---|
| lna_cascode | xschem/lna_cascode.sch | M1 (700 um, L 0.15), M2 (350 um) |
| lna_load | xschem/lna_load.sch | RL, four res_high_po_5p73 strips in parallel, about 150 ohm |
| match_caps | xschem/match_caps.sch | Cc (5.5 pF) and C1 (0.98 pF), cap_mim_m3_1 |
| band_switch | xschem/band_switch.sch | MSW (60 um) between the blocking MIMs CBA on NB and CBB on NG (7.3 pF each), hold resistors RHA and RHB to VSS with their fast-charge switches on FC, two inverters from BAND |
| bias_gm | xschem/bias_gm.sch | beta multiplier with RB in res_high_po, level-sensitive start-up, sleep switches |
| bias_mirror | xschem/bias_mirror.sch | cascoded replica of M1 (N = 28), Rfeed, VCAS generator, fast-charge switches |
| lna_power | xschem/lna_power.sch | EN deglitch, one-shot on a mirror of the bias current, ENI/ENIB and FC/FCB drivers |
| guestband_core | spice/guestband_core.spice | the seven leaf cells, the drawn unit |
| coil | spice/coil.spice | L with a series and a parallel resistor, Q of 10 at both band centres |
| guestband_lna | spice/guestband_lna.spice | the core with Lg, L1 and Ls |

BAND has no pull resistor, since 1.8 V across 1 Mohm would already draw 1.8 uA, above the
disabled current, so it must be driven to a rail and never left open. Neither BAND state draws
static current with EN low.

Each leaf has its layout script in layout/ (the same name with .tcl), and layout/guestband_core.tcl
places the seven as subcells of guestband_core and wires them. The cells are described in doc/cells/. The coil values and the coil loss constants are written by the
sizing routine into spice/match_values.spice, which says that it is generated.

## Layout

![The drawn core](doc/plots/layout.png)

`make layout` runs the scripts in Magic and writes build/layout/guestband_core.gds, and from it a LEF
abstract, build/layout/guestband_core.lef (`lef write -hide`, every supply pin along its whole
strap); `make layout-plot` remakes the picture above with KLayout. The core is 291.1 by 167.3 um,
48,697 um2 (the lvs figure of `signoff run signoff/guestband_core.toml`). One row on a shared VSS
strap holds, from the left, the enable logic, the beta multiplier, the replica bias, the cascode and
the load, with routing gaps between them. match_caps sits above, upside down, so the NA and NG plates
face the row, and band_switch spans the width above match_caps, its NB and NG terminals landing on
the pads of match_caps below. RFIN and NA leave on the left edge, NB, NG, BAND and RFOUT on the
right. The replica
MR1/MR2 sits at the right edge of bias_mirror with the same 5 um fingers and orientation as M1 at the
left edge of lna_cascode, 12 um away. M1 and M2 share one guard ring, the bias cells have their own,
and the beta-multiplier pair and the PMOS mirrors are common-centroid arrays with dummies. Signals
run on met3 (vertical, in the gaps) and met4 (horizontal, over cells without met4), and VDD on a met5
bus. `signoff run signoff/guestband_core.toml` passes DRC (KLayout's deck and Magic's rules), LVS,
extraction, the LEF view, the core's own row (its enabled current with the coils' DC path shorted)
and the planted layout fault.

The GNSS state costs 20,521 um2 of core area (73% of the 28,176 um2 before band_switch): band_switch
is a 291.1 by 70.5 um band across the core. Its two blocking MIMs are four 30 by 30 um units each,
about 8,100 um2 with their spacing, and the rest is the switch, the hold resistors, the driver and
the routing channel that brings NG down to its pad. The MIMs were planned at 20 pF each (about
20,000 um2 for the pair), but their bottom plates loaded NB and NG too much (the note on the bottom
plates of the blocking MIMs in doc/notes).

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
clean clone at revision 4915517 (15.6 minutes in all, with an empty HOME). Every transistor figure
comes from the extracted core (capacitance only, as `signoff extract` writes it) with the three coils
of spice/coil.spice, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot
(1.98 V, 85 C) and ff_hot_1v62 (1.62 V, 85 C). The rows of the specification are judged with BAND
low. The IIP3 row comes from the model, fitted at each corner to the extracted amplifier, and the two
agreement rows set the model against the extracted amplifier at the band centres, which the fit
never sees. The rest are the project's own rows, held to the specification's limits: the re-wake,
the six rows headed "Model alone" (the model's own gain, S11 and noise figure), the neighbouring
bands at 868 MHz and 2.38 GHz with BAND low, the rows with BAND high (where says band=1), the
large-signal rows headed "Extracted core", and the two rows headed "Model against extracted core",
which set the model's large-signal changes against the transistors'. All are on the extracted core
but the model's. Worst is the worst corner, and the mismatch rows are 30 fixed-seed samples at tt.
signoff/guestband_core.toml ends in SIGNOFF PASS. signoff/guestband_lna.toml ends in SIGNOFF OPEN,
since the row model_agree_block_2440_m20 is missed at ss_hot and stands in signoff/pending (Open
items), so it is not signed off. The four planted faults are caught: no_startup (spec:function),
rb_narrow (spec:model_own_gain_2440), band_extra_inverter (spec:s11_1575) and ns_via_missing (lvs
of the core).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 915 MHz, mixer load over incident wave | at least 10 | 23.59 | dB | ff_hot_1v62 | 23.59 | 25.915 | met |
| Gain at 2.44 GHz, mixer load over incident wave | at least 10 | 13.057 | dB | ff_hot_1v62 | 13.057 | 14.736 | met |
| S11 at 915 MHz | at most -7 | -17.553 | dB | ff_hot | -20.954 | -17.553 | met |
| S11 at 2.44 GHz | at most -7 | -12.367 | dB | ss_cold | -17.849 | -12.367 | met |
| Noise figure at 915 MHz (.noise, 290 K source) | at most 5.5 | 3.0142 | dB | ss_hot | 2.1534 | 3.0142 | met |
| Noise figure at 2.44 GHz (.noise, 290 K source) | at most 5.5 | 5.132 | dB | ss_hot | 3.8066 | 5.132 | met |
| Least Rollett K, 0.1 to 10 GHz | at least 1 | 3.0932 |  | ff_hot_1v62 | 3.0932 | 4.837 | met |
| Greatest \|delta\|, 0.1 to 10 GHz | at most 1 | 0.73809 |  | ss_hot | 0.6537 | 0.73809 | met |
| Enabled supply current | at most 5.5 | 4.3844 | mA | tt | 4.3844 | 4.3844 | met |
| Disabled supply current | at most 1 | 0.012956 | uA | ff_hot | 0.00047521 | 0.012956 | met |
| Wake-up, drain current within 2% of its 5 us value | at most 1 | 0.81598 | us | ss_cold | 0.27869 | 0.81598 | met |
| Wake-up, 2.44 GHz gain within 1 dB of its 5 us value | at most 1 | 0.80656 | us | ss_cold | 0.27541 | 0.80656 | met |
| Drain current after a slow supply ramp with EN high, over the on-state op | at least 0.98, at most 1.02 | 1 |  | ss_hot | 1 | 1 | met |
| Whole amplifier, lesser band gain, both tones, 1 us after enable, typical | at least 10 | 14.589 | dB | tt | 14.589 | 14.589 | met |
| Whole amplifier, lesser band gain, both tones, 1 us after enable | at least 10 | 12.992 | dB | ff_hot_1v62 | 12.992 | 14.589 | met |
| Gain at 915 MHz, mismatch, mean less 3 sigma | at least 10 | 25.134 | dB | tt, 3sigma of 30 samples | 25.134 | 25.889 | met |
| Gain at 2.44 GHz, mismatch, mean less 3 sigma | at least 10 | 14.371 | dB | tt, 3sigma of 30 samples | 14.371 | 15.124 | met |
| Enabled supply current, mismatch, mean plus 3 sigma | at most 5.5 | 4.8751 | mA | tt, 3sigma of 30 samples | 4.0177 | 4.8751 | met |
| IIP3 at 2.44 GHz, model two-tone run | at least -15 | 1.5767 | dBm | ss_cold | 1.5767 | 3.971 | met |
| Model against transistors, gain error at 915 MHz | at most 1 | 0.31138 | dB | ff_hot | 0.074139 | 0.31138 | met |
| Model against transistors, gain error at 2.44 GHz | at most 1 | 0.30978 | dB | ff_hot | 0.17753 | 0.30978 | met |
| S11 at 915 MHz, stretch | at most -10 | -20.954 | dB | tt | -20.954 | -20.954 | met (stretch) |
| S11 at 2.44 GHz, stretch | at most -10 | -16.387 | dB | tt | -16.387 | -16.387 | met (stretch) |
| Noise figure at 915 MHz, stretch | at most 4 | 2.4163 | dB | tt | 2.4163 | 2.4163 | met (stretch) |
| Noise figure at 2.44 GHz, stretch | at most 4 | 4.2788 | dB | tt | 4.2788 | 4.2788 | missed (stretch) |
| Re-wake, drain current within 2% of its 5 us value after EN low for 1, 5 and 50 ns | at most 1 | 0.86393 | us | ss_cold low_ns=50 | 0 | 0.86393 | met |
| Model alone, gain at 915 MHz, mixer load over incident wave | at least 10 | 23.877 | dB | ff_hot_1v62 | 23.877 | 25.985 | met |
| Model alone, gain at 2.44 GHz, mixer load over incident wave | at least 10 | 13.34 | dB | ff_hot_1v62 | 13.34 | 14.897 | met |
| Model alone, S11 at 915 MHz | at most -7 | -17.581 | dB | ff_hot | -20.905 | -17.581 | met |
| Model alone, S11 at 2.44 GHz | at most -7 | -12.127 | dB | ss_cold | -16.737 | -12.127 | met |
| Model alone, noise figure at 915 MHz (.noise, 290 K source) | at most 5.5 | 2.9957 | dB | ss_hot | 2.1277 | 2.9957 | met |
| Model alone, noise figure at 2.44 GHz (.noise, 290 K source) | at most 5.5 | 4.9917 | dB | ss_hot | 3.7001 | 4.9917 | met |
| Extracted core, 2.44 GHz gain change with a 915 MHz CW at -30 dBm | at least -1, at most 1 | -0.10051 | dB | ss_hot | -0.10051 | -0.063132 | met |
| Extracted core, 915 MHz gain change with a 2.44 GHz CW at -30 dBm | at least -1, at most 1 | 0.023573 | dB | ss_hot | 0.0082303 | 0.023573 | met |
| Extracted core, 915 MHz gain change alone at -25 dBm | at least -1, at most 1 | -0.12547 | dB | ss_hot | -0.12547 | -0.039694 | met |
| Extracted core, 2.44 GHz gain change alone at -25 dBm | at least -1, at most 1 | 0.0071872 | dB | tt | -0.00093471 | 0.0071872 | met |
| Extracted core, BAND high, 1575.42 MHz gain change with a 915 MHz CW at -30 dBm | at least -1, at most 1 | -0.020559 | dB | ss_hot | -0.020559 | -0.01262 | met |
| Extracted core, BAND high, 1575.42 MHz gain change with a 2.44 GHz CW at -30 dBm | at least -1, at most 1 | -0.01828 | dB | ss_hot | -0.01828 | -0.013149 | met |
| Model against extracted core, 915 MHz gain change alone at -15 dBm, difference | at most 1 | 0.64946 | dB | ss_hot | 0.16082 | 0.64946 | met |
| Model against extracted core, 2.44 GHz gain change with a 915 MHz CW at -20 dBm, difference | at most 1 | 1.2635 | dB | ss_hot | 0.06461 | 1.2635 | missed |
| Gain at 868 MHz, mixer load over incident wave | at least 10 | 23.877 | dB | ff_hot_1v62 | 23.877 | 26.562 | met |
| S11 at 868 MHz | at most -7 | -10.079 | dB | ff_hot | -14.653 | -10.079 | met |
| Noise figure at 868 MHz (.noise, 290 K source) | at most 5.5 | 2.8102 | dB | ss_hot | 1.9863 | 2.8102 | met |
| Gain at 2.38 GHz, mixer load over incident wave | at least 10 | 13.214 | dB | ff_hot_1v62 | 13.214 | 15.188 | met |
| S11 at 2.38 GHz | at most -7 | -14.052 | dB | ff_hot | -17.306 | -14.052 | met |
| Noise figure at 2.38 GHz (.noise, 290 K source) | at most 5.5 | 5.0096 | dB | ff_hot_1v62 | 3.6237 | 5.0096 | met |
| BAND high, gain at 1575.42 MHz, mixer load over incident wave | at least 10 | 17.507 | dB | ff_hot_1v62 band=1 | 17.507 | 20.082 | met |
| BAND high, S11 at 1575.42 MHz | at most -7 | -11.441 | dB | ff_hot band=1 | -13.363 | -11.441 | met |
| BAND high, noise figure at 1575.42 MHz (.noise, 290 K source) | at most 5.5 | 3.8998 | dB | ff_hot_1v62 band=1 | 2.5001 | 3.8998 | met |
| BAND high, least Rollett K, 0.1 to 10 GHz | at least 1 | 3.4346 |  | ff_hot_1v62 band=1 | 3.4346 | 5.4184 | met |
| BAND high, greatest \|delta\|, 0.1 to 10 GHz | at most 1 | 0.73801 |  | ss_hot band=1 | 0.65356 | 0.73801 | met |
| BAND high, disabled supply current | at most 1 | 0.01309 | uA | ff_hot band=1 | 0.00047236 | 0.01309 | met |
| BAND high, wake-up, drain current within 2% of its 5 us value | at most 1 | 0.81629 | us | ss_cold band=1 | 0.14472 | 0.81629 | met |
| BAND high, wake-up, 1575.42 MHz gain within 1 dB of its 5 us value | at most 1 | 0.80233 | us | ss_cold band=1 | 0.27421 | 0.80233 | met |
| BAND change while enabled, drain current from 1 us after each edge, over its settled value | at most 2 | 0.11289 | % | ss_cold | 0.017653 | 0.11289 | met |
| BAND change while enabled, gate bias from 1 us after each edge, from its settled value | at most 5 | 0.075703 | mV | ss_hot | 0.017275 | 0.075703 | met |
| BAND high, noise figure at 1575.42 MHz, stretch | at most 2.5 | 3.8998 | dB | ff_hot_1v62 band=1 | 2.5001 | 3.8998 | missed (stretch) |
| BAND high, noise figure at 1575.42 MHz, stretch at typical | at most 2 | 3.018 | dB | tt band=1 | 3.018 | 3.018 | missed (stretch) |

Three stretch figures are missed. The noise figure at 2.44 GHz at tt reads 4.28 dB against the
stretch of 4 dB, which it met (3.18 dB) before band_switch: the open switch hangs its bottom plates,
junctions and wiring on NB and NG (the note on the bottom plates of the blocking MIMs in doc/notes).
The two GNSS targets of 2.5 dB at every corner and 2.0 dB at tt are missed by 1.4 and 1.0 dB.

The noise bench also prints the share of each group of elements in F - 1 at 2.44 GHz with BAND low
(from the element terms of the same .noise run, referred to a 290 K source). The groups follow the
nets on each device's terminals, since the extracted devices are renumbered, and band_switch falls
in the last group:

| Corner | Coils | M1 | M2 | RL | Bias, switches and dummies | NF (dB) |
|---|---|---|---|---|---|---|
| tt | 0.42 | 0.84 | 0.13 | 0.21 | 0.07 | 4.28 |
| ss_cold | 0.31 | 0.74 | 0.14 | 0.16 | 0.06 | 3.81 |
| ss_hot | 0.47 | 1.21 | 0.25 | 0.24 | 0.09 | 5.13 |
| ff_hot | 0.55 | 0.97 | 0.13 | 0.28 | 0.09 | 4.81 |
| ff_hot_1v62 | 0.55 | 1.06 | 0.17 | 0.31 | 0.09 | 5.02 |

M1 and RL carry about twice their share before band_switch (0.44 and 0.09 at tt), because the
capacitance of the open switch on NB and NG lowers the voltage gain of the input network at
2.44 GHz: the gain to RFOUT fell from 17.7 to 14.7 dB at tt, so the noise of everything after the
gate weighs more. The match change that won the margin on the schematic (C1 above the free solve,
no Cex) is described in doc/notes, with the sweep that chose it (`make explore`, whose table was made
before band_switch and has not been run since). The spread of Cc and C1 (`make spread`) and the 18 crossings (`make crossings`) are
recorded in doc/results/.

![Gain, S11 and noise figure against frequency](doc/plots/sweep_tt.png)

The curves come from the sweep bench at tt on the extracted core (`make plots`, which runs `signoff sim`
for that bench and guestband/plots.py). The dashed lines are the limits of the specification.

### Large signals

A concurrent receiver meets the signal of its other band at the full gain of the stage, so the
project holds its own large-signal rows on the extracted core at the five corners, each gain change
between -1 and +1 dB. benches/large.sp (BAND low) and benches/large_gnss.sp (BAND high) run the
extracted amplifier with EN high from its op, at a 20 ps step, every tone starting after a 2 ns
lead-in in which the bias is checked against the op. A change is taken against a reference run of
the same deck with the wanted tone at -44 dBm, read over 6 common periods from 32 ns (3 periods at
915 MHz are 8 at 2.44 GHz), or for 1575.42 MHz through a four-term Blackman-Harris window over 30 of
its periods, one blocker a run. The -30 dBm blocker is the Bluetooth Core Specification's
out-of-band blocking level from 30 MHz to 2 GHz (Vol 6, Part A, section 4.4), and -25 dBm in band
is the IIP3 limit less 9.6 dB, the 1 dB compression point of a cubic with that intercept.

In the CI run of the results table these changes lie within 0.13 dB at every corner in both
BAND states (the rows headed "Extracted core").

In the same run the model bench sets the fitted model against the extracted amplifier on
transients that the fit never sees: 915 MHz alone at -15 dBm, and 2.44 GHz at -44 dBm under a 915 MHz CW at
-20 dBm. The transistors lose 1.1 to 3.4 dB at 915 MHz and 0.6 to 2.5 dB at 2.44 GHz, and the model
follows within 0.65 dB at 915 MHz at every corner, and under the blocker within 0.20 dB at four
corners. At ss_hot it misses by 1.26 dB (the model -1.25 dB, the transistors -2.51 dB), where the
blocker takes RFOUT below the knee of M2, which the model does not hold. That row stands in
signoff/pending. The model's input 1 dB compression point is -16.0 to -18.1 dBm at 915 MHz and -6.7
to -9.6 dBm at 2.44 GHz. A -20 dBm blocker at 915 MHz raises the mean supply current by 5.7 to 27.7%
through rectification in M1 (0.6 to 3.1% at -30 dBm). `make blocking` draws each band's gain change
against the blocker frequency at -30 dBm, and the blocker level for a 1 dB change, from the model at
the five corners over 0.7 to 3.2 GHz, with the extracted amplifier run at both ends of that span
(doc/results/blocking.md).

## Match

The sizing routine (guestband/sizing.py and guestband/llc.py, run by `make match`) solves Lg, L1 and
Ls for the drawn core as extracted, in both BAND states at once. One short ngspice run of
build/extracted/guestband_core.spice at tt, biased by its own bias network with 1 H feeds in place of
the coils, gives the five-port admittance of the core at RFIN, NA, NB, NG and NS with BAND low at
915 MHz and 2.44 GHz, and with BAND high at 1559, 1575.42 and 1606 MHz. Cc, C1, the feed resistor,
the Miller current of M1, band_switch in either state (its on-resistance, blocking MIMs, junctions
and bottom plates) and every wiring capacitance are in it. With the three coils (their series and
parallel loss counted) the routine fits S11 at the five points by least squares, each state's
residuals weighted by its own acceptance limit.

The routine accepts the fit when, with BAND low, S11 is -15 dB or less at both centres and -10 dB or
less with Cc and C1 each moved by 11.5%, and, with BAND high, S11 is -10 dB or less from 1559 to
1606 MHz, nominal and over the same spread. The run gives Lg = 9.36 nH, L1 = 11.61 nH and
Ls = 0.956 nH. With BAND low S11 is -20.6 and -16.6 dB (-16.3 and -13.4 dB at worst over the spread),
and with BAND high -11.7 to -13.6 dB (-10.9 dB at worst over the spread, at 1559 MHz).

C1 is drawn at 22 by 22 um (0.98 pF), still above the free solve of either state alone. A larger C1
moves the tank lower and lowers its loss at 2.44 GHz (the note on the nominal-null match in
doc/notes), while the GNSS state needs a smaller one; 23 um misses the GNSS acceptance. The routine
also prints the Cc and C1 that a solve with both free would want (written as comments in the
values file). That solve asks for a smaller C1 again and trades the noise figure at 2.44 GHz for
S11, so it is reported, not drawn. `make match-check` in CI fails when spice/match_values.spice
differs from what the routine gives for the core as now extracted.

## Headroom

Read from an op of the ac bench's deck at each corner (the run.sp that `signoff run` writes for that
bench), on the extracted core at revision 03eceab, before band_switch. The switch carries no DC
current and the bias cells are unchanged, so the operating point is the same: the sizing run gives
NG at 0.7487 V and 4.502 mA at tt in both BAND states, as before.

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
`make layout` draws the core and writes its LEF view, `make model` compiles the Verilog-A model, `make match` reruns the
sizing routine on the extracted core, `make plots` remakes doc/plots/sweep_tt.png, and `make signoff`
runs the whole sign-off. `make datasheet` remakes doc/datasheet.md and its plots from the last
`make signoff` (or from another run's build/signoff, given as `DATASHEET_SIGNOFF=...`), and runs the
sweep bench at the five corners for its curves. `make s2p` writes a Touchstone file of the extracted
amplifier (no mixer load, 50 ohm ports) at each corner into build/s2p. xschem/guestband_lna.sym places
the amplifier in a user's schematic (its BAND pin must be driven). Four runs are too long for CI and record their tables instead:
`make explore` (the noise-margin sweep on the schematic, doc/notes/noise-margin-sweep.md),
`make spread` (the ac and noise benches with Cc and C1 moved by 11.5%, doc/results/spread.md),
`make crossings` (every bench at 18 crossings of process, supply, temperature and passives,
doc/results/crossings.md) and `make iip3-check` (two-tone runs of the extracted amplifier against the
model at the five corners, doc/results/iip3-check.md). CI (.ci/run) makes the same build/venv, builds
the netlists, the layout and the model, checks that the committed match values are what the routine
gives for the extracted core, runs `make test` and `signoff run` on every configuration in signoff/,
and prints signoff/pending.

## Model

model/guestband_lna.va is the amplifier with its coils as a two-port (RFIN, RFOUT and VSS), with
BAND low. It has no BAND state: the model bench fits it to the extracted amplifier with BAND low, so
the open switch is in it only as capacitance on NB and NG (in the fitted wiring), and every figure
with BAND high comes from the transistors alone. It holds
the LLC network with the coils' loss, the shunt and coupling capacitances of the core's wiring, M1
with gm, gmbs, gds and its gate, junction and overlap capacitances, M2 with its own gm, gmbs, gds
and capacitances (VCAS at AC ground), and RL with the output capacitance. M1's drain current
follows a law of vgs whose third-order term is the fitted g3 (gm·v/sqrt(1 - 2(g3/gm)v²) for a
negative g3, gm·v + g3·v³ otherwise), and its signal current is held within VDD/(2 RL) either way,
with VDD the corner's supply, by x/(1 + (x/L)^8)^(1/8). That limit has no term of order 2 to 8, so
the cubic stays the only third-order term. Under a large tone M1's rectified current takes the mean
of RFOUT towards mid-rail and the stack still conducts below the knee of M2, so the swing spans both
rails. The bounds of the plan, cut-off and the knee of M2, missed the transistors by up to 2 dB
(the note on the model's output limit in doc/notes). The drain
currents and every resistor carry white noise at the simulation temperature, the drains' scaled by a
fitted gamma. The model carries the signal about the bias point only, so RFOUT sits at 0 V in it.
`make model` compiles it into build/model/guestband_lna.osdi, which a deck loads with `pre_osdi` in
its control block.

The model bench (guestband/model.py, a command bench) does at each corner:

- one ngspice run of the extracted amplifier through the sign-off's header and netlist: an op that
  prints every finger of M1 and M2, .noise and .ac on one grid of 35 points from 0.61 to 3.2 GHz
  with the voltages at RFIN, NA, NB, NG, NS and RFOUT, a 40 ns transient with both tones at -44 dBm,
  30 ns transients at 2.44 GHz alone at -25 and -15 dBm, and three 52 ns agreement transients at a
  20 ps step (a reference with both tones at -44 dBm, 915 MHz alone at -15 dBm, and 2.44 GHz at
  -44 dBm under a 915 MHz CW at -20 dBm), each tone starting after a 2 ns lead-in in which the bias
  is checked against the op;
- the card: M1 and M2 summed over their fingers from the op (each finger found by its gate net and
  the unordered pair of its drain and source nets, reversed fingers minded), the coils from
  spice/match_values.spice, and Cc and C1 as drawn, at the MIM capacitance that the op gives at the
  corner (a cap corner moves them by about 12%); then a least-squares fit of the wiring
  capacitances and the NA conductance to the node voltages, and of gamma to the output noise, both on
  the grid points that lie more than 10% from either centre (25 of 35), and g3 from the 2.44 GHz gain
  at three levels (a describing function of the same law and limit), with the bench failing when
  the law's third-order term at the op misses g3 by more than 10%;
- one run of the compiled model: the same .noise, .ac and transients, then two tones at 2.435 and
  2.445 GHz for 200 ns at 30 and 20 dB under the IIP3 that the cubic alone predicts, and a ladder of
  single tones from -30 to -2 dBm at each centre for its input 1 dB compression point.

model.txt in the run folder is the card, with three comment lines naming each parameter's source
(operating point, drawn, fitted). The bench prints iip3_2440_dbm at the lower level, after checking
that the products rise 3:1 and the tones 1:1, and gain_err_915_db and gain_err_2440_db, the gain at
each centre of the transistors' two-tone transient against the same transient of the model. Neither
the centres nor their neighbours within 10% reach the fit, so these rows can fail: a card with gm 30%
off misses them by more than 1 dB (tests/test_model.py). The bench also prints the model's own gain,
S11 and NF at both centres, which the project's rows model_own_* hold to the specification's limits.
It exits non-zero when a run, a file or the fit fails. It takes about two minutes a corner.

At each corner the CI run above printed (gains from .ac, errors from the two-tone transients, NF from .noise):

| Corner | Gain 915 MHz / 2.44 GHz, transistors .ac / model (dB) | S11 915 MHz / 2.44 GHz, transistors / model (dB) | NF 915 MHz / 2.44 GHz, transistors / model (dB) | Gain error 915 MHz / 2.44 GHz (dB) | Worst gain misfit over the grid (dB) | gamma | IIP3 (dBm) | IM3 slope |
|---|---|---|---|---|---|---|---|---|
| tt | 25.47 / 25.65, 14.70 / 14.90 | -21.0 / -20.9, -16.4 / -15.8 | 2.42 / 2.34, 4.28 / 4.11 | 0.185 / 0.229 | 0.235 | 1.45 | +3.55 | 3.06 |
| ss_cold | 25.62 / 25.71, 14.66 / 14.80 | -19.6 / -19.1, -12.4 / -12.1 | 2.15 / 2.13, 3.81 / 3.70 | 0.092 / 0.181 | 0.214 | 1.60 | +1.58 | 3.05 |
| ss_hot | 25.92 / 25.99, 14.74 / 14.87 | -19.6 / -19.1, -12.5 / -12.3 | 3.01 / 3.00, 5.13 / 4.99 | 0.074 / 0.178 | 0.224 | 1.75 | +1.79 | 3.06 |
| ff_hot | 24.39 / 24.70, 13.82 / 14.10 | -17.6 / -17.6, -17.5 / -16.4 | 2.62 / 2.49, 4.81 / 4.53 | 0.311 / 0.310 | 0.365 | 1.26 | +3.97 | 3.02 |
| ff_hot_1v62 | 23.59 / 23.88, 13.06 / 13.34 | -19.0 / -18.9, -17.8 / -16.7 | 2.68 / 2.55, 5.02 / 4.74 | 0.290 / 0.309 | 0.349 | 1.34 | +3.74 | 3.04 |

The card at tt from the same run (model.txt of the model bench), by the source of each parameter. coil_a and coil_b are the loss constants of spice/coil.spice, and g3 is in A/V3:

| Source | Parameters at tt |
|---|---|
| operating point | gm 64.81 mS, gmbs 11.04 mS, gds 4.46 mS, cgs 524.9 fF, cgd 172.6 fF, cgb 145.7 fF, csb 335.3 fF, cdb 258.4 fF, gm2 56.64 mS, gmbs2 6.81 mS, gds2 3.01 mS, cgs2 265.4 fF, cgd2 84.9 fF, csb2 129.2 fF, cdb2 103.6 fF, r_load 149.9 ohm, v_dd 1.8 V |
| drawn | lg 9.362 nH, l1 11.612 nH, ls 0.956 nH, coil_a 4.173e+08, coil_b 4.744e-12, cc 5.454 pF, c1 0.981 pF |
| fitted | c_rfin 15.9 fF, g_na 0.310 mS, c_na 138.1 fF, c_nb 138.3 fF, c_ng 89.5 fF, c_ns 50.8 fF, c_mid 0.0 fF, c_out 86.8 fF, c_rfin_na 82.9 fF, c_nb_ng 71.4 fF, c_ng_ns 116.2 fF, c_ng_mid 49.4 fF, c_ns_mid 157.7 fF, c_mid_rfout 0.0 fF, gamma 1.449, g3 -1.0994 |

The amplifier is far more linear than the plan's estimate of -12 dBm, since the source coil's
feedback lowers the products. ss_cold is the model's worst corner (+1.58 dBm). `make iip3-check`
(doc/results/iip3-check.md, revision 4915517) ran two tones through the extracted amplifier at the
five corners. The model reads 0.35 to 1.30 dB above the transistors at -20 dBm a tone, and the
transistors' IM3 slopes lie between 2.90 and 3.46 dB/dB. Their lowest figure is -2.91 dBm, at ss_hot
with -10 dBm a tone, 12 dB above the -15 dBm limit.

## Open items

signoff/pending holds one row, and CI prints it: the model's change under a 915 MHz blocker at
-20 dBm misses the transistors' by 1.26 dB at ss_hot (model_agree_block_2440_m20, met at the other
four corners), since the model has no knee of M2. Three attempts at the model's output limit are in
the note on it in doc/notes. Every row and planted fault of the specification is built, every row of
the specification is met at the five corners, and so is every other row of the project's own with
BAND low and BAND high, the large-signal rows included. What the figures above do not carry:

- band_switch costs the concurrent state margin, though no limit. Against the CI run at 03eceab,
  before the switch, the worst gain fell by 1.4 dB at 915 MHz and 2.8 dB at 2.44 GHz, S11 at
  2.44 GHz rose from -16.5 to -12.4 dB (ss_cold) and the noise figure at 2.44 GHz from 3.87 to
  5.13 dB (ss_hot), 0.37 dB from its limit. The aim of no locked row more than 0.3 dB worse is
  missed for these rows, and the stretch noise figure at 2.44 GHz at tt (4.28 against 4 dB) with
  them.
- The GNSS targets are missed: the noise figure at 1575.42 MHz is 3.02 dB at tt (target 2.0 dB)
  and 3.90 dB at worst (ff_hot_1v62, target 2.5 dB). The switch's on-resistance (15 to 20 ohm),
  kept high to keep its capacitance off NB, and the hold resistors are in the input.
- The top left of the core, about 130 by 70 um beside band_switch's capacitors, is empty.
- With BAND high the S11 minimum lies near 1.8 GHz, above the band, and S11 at 1575.42 MHz is
  -11.4 to -13.4 dB (datasheet curves). The coils are shared by both states, and the concurrent
  state keeps its own acceptance in the sizing routine.
- `make crossings` (doc/results/crossings.md, revision 57e180b) meets every row at the 18
  crossings, the project's own included, but the enabled supply current, which the specification
  bounds at typical only: 6.13 mA with fast devices, 1.98 V, 85 C and the passives low. The
  narrowest are S11 at 868 MHz (-8.8 dB) and at 1575.42 MHz with BAND high (-9.9 dB), both with fast
  devices at 1.98 V and -40 C with the passives low, the noise figure at 2.44 GHz (5.13 dB at ss
  with 1.62 V and 85 C) and the wake (0.82 us with fast devices at 1.62 V and -40 C with the
  passives high).
- The layout caveats (gate resistance, antenna ratio, the PMOS mirror's centroids) are in the
  Layout section.
- The model's IIP3 reads high by up to 1.30 dB against the transistors at -20 dBm a tone (ss_hot,
  doc/results/iip3-check.md).
