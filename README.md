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
an inductively degenerated stage near 1575.42 MHz (GPS L1, Galileo E1, BeiDou B1 at 1561 MHz).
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
clean clone at revision 03eceab (15.3 minutes in all, with an empty HOME). Every transistor figure
comes from the extracted core (capacitance only, as `signoff extract` writes it) with the three coils
of spice/coil.spice, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot
(1.98 V, 85 C) and ff_hot_1v62 (1.62 V, 85 C). The IIP3 row comes from the model, fitted at each
corner to the extracted amplifier, and the two agreement rows set the model against the extracted
amplifier at the band centres, which the fit never sees. The six rows headed "Model alone" are the
project's own: they hold the model's own gain, S11 and noise figure to the specification's limits.
Worst is the worst corner, and the mismatch rows are 30 fixed-seed samples at tt. Both
configurations end in SIGNOFF PASS, and the planted faults no_startup (spec:function), rb_narrow
(spec:model_own_gain_2440) and ns_via_missing (lvs of the core) are caught.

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
| Disabled supply current | at most 1 | 0.012622 | uA | ff_hot | 0.00048274 | 0.012622 | met |
| Wake-up, drain current within 2% of its 5 us value | at most 1 | 0.20861 | us | ss_cold | 0.09877 | 0.20861 | met |
| Wake-up, 2.44 GHz gain within 1 dB of its 5 us value | at most 1 | 0.31475 | us | tt | 0.059016 | 0.31475 | met |
| Drain current after a slow supply ramp with EN high, over the on-state op | at least 0.98, at most 1.02 | 1 |  | ss_hot | 1 | 1 | met |
| Whole amplifier, lesser band gain, both tones, 1 us after enable, typical | at least 10 | 17.599 | dB | tt | 17.599 | 17.599 | met |
| Whole amplifier, lesser band gain, both tones, 1 us after enable | at least 10 | 15.793 | dB | ff_hot_1v62 | 15.793 | 17.599 | met |
| Gain at 915 MHz, mismatch, mean less 3 sigma | at least 10 | 26.423 | dB | tt, 3sigma of 30 samples | 26.423 | 27.211 | met |
| Gain at 2.44 GHz, mismatch, mean less 3 sigma | at least 10 | 17.259 | dB | tt, 3sigma of 30 samples | 17.259 | 18.043 | met |
| Enabled supply current, mismatch, mean plus 3 sigma | at most 5.5 | 4.8093 | mA | tt, 3sigma of 30 samples | 3.9985 | 4.8093 | met |
| IIP3 at 2.44 GHz, model two-tone run | at least -15 | -2.0557 | dBm | ss_hot | -2.0557 | 4.5221 | met |
| Model against transistors, gain error at 915 MHz | at most 1 | 0.3273 | dB | ff_hot | 0.17107 | 0.3273 | met |
| Model against transistors, gain error at 2.44 GHz | at most 1 | 0.23561 | dB | ff_hot | 0.12095 | 0.23561 | met |
| S11 at 915 MHz, stretch | at most -10 | -24.213 | dB | tt | -24.213 | -24.213 | met (stretch) |
| S11 at 2.44 GHz, stretch | at most -10 | -26.069 | dB | tt | -26.069 | -26.069 | met (stretch) |
| Noise figure at 915 MHz, stretch | at most 4 | 2.4989 | dB | tt | 2.4989 | 2.4989 | met (stretch) |
| Noise figure at 2.44 GHz, stretch | at most 4 | 3.1799 | dB | tt | 3.1799 | 3.1799 | met (stretch) |
| Re-wake, drain current within 2% of its 5 us value after EN low for 1, 5 and 50 ns | at most 1 | 0.25205 | us | ss_cold low_ns=50 | 0 | 0.25205 | met |
| Model alone, gain at 915 MHz, mixer load over incident wave | at least 10 | 25.228 | dB | ff_hot_1v62 | 25.228 | 27.262 | met |
| Model alone, gain at 2.44 GHz, mixer load over incident wave | at least 10 | 16.028 | dB | ff_hot_1v62 | 16.028 | 17.828 | met |
| Model alone, S11 at 915 MHz | at most -7 | -17.954 | dB | ss_cold | -25.297 | -17.954 | met |
| Model alone, S11 at 2.44 GHz | at most -7 | -16.546 | dB | ss_cold | -25.038 | -16.546 | met |
| Model alone, noise figure at 915 MHz (.noise, 290 K source) | at most 5.5 | 3.2173 | dB | ss_hot | 2.3136 | 3.2173 | met |
| Model alone, noise figure at 2.44 GHz (.noise, 290 K source) | at most 5.5 | 3.7935 | dB | ss_hot | 2.7413 | 3.7935 | met |

The noise bench also prints the share of each group of elements in F - 1 at 2.44 GHz (from the element
terms of the same .noise run, referred to a 290 K source). The groups follow the nets on each device's
terminals, since the extracted devices are renumbered:

| Corner | Coils | M1 | M2 | RL | Bias, switches and dummies | NF (dB) |
|---|---|---|---|---|---|---|
| tt | 0.42 | 0.44 | 0.12 | 0.09 | 0.01 | 3.18 |
| ss_cold | 0.31 | 0.37 | 0.12 | 0.08 | 0.01 | 2.74 |
| ss_hot | 0.47 | 0.60 | 0.21 | 0.11 | 0.01 | 3.81 |
| ff_hot | 0.54 | 0.54 | 0.12 | 0.13 | 0.02 | 3.69 |
| ff_hot_1v62 | 0.54 | 0.59 | 0.15 | 0.14 | 0.02 | 3.87 |

The coils and M1 still carry most of F - 1. The match change that won the margin on the schematic
(C1 above the free solve, no Cex) is described in doc/notes, with the sweep that chose it
(`make explore`). The spread of Cc and C1 (`make spread`) and the 18 crossings (`make crossings`) are
recorded in doc/results/.

![Gain, S11 and noise figure against frequency](doc/plots/sweep_tt.png)

The curves come from the sweep bench at tt on the extracted core (`make plots`, which runs `signoff sim`
for that bench and guestband/plots.py). The dashed lines are the limits of the specification.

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
with gm, gmbs, gds, its gate, junction and overlap capacitances and the cubic g3·vgs³, M2 with its
own gm, gmbs, gds and capacitances (VCAS at AC ground), and RL with the output capacitance. The drain
currents and every resistor carry white noise at the simulation temperature, the drains' scaled by a
fitted gamma. The model carries the signal about the bias point only, so RFOUT sits at 0 V in it.
`make model` compiles it into build/model/guestband_lna.osdi, which a deck loads with `pre_osdi` in
its control block.

The model bench (guestband/model.py, a command bench) does at each corner:

- one ngspice run of the extracted amplifier through the sign-off's header and netlist: an op that
  prints every finger of M1 and M2, .noise and .ac on one grid of 35 points from 0.61 to 3.2 GHz
  with the voltages at RFIN, NA, NB, NG, NS and RFOUT, a 40 ns transient with both tones at -44 dBm,
  and 30 ns transients at 2.44 GHz alone at -25 and -15 dBm;
- the card: M1 and M2 summed over their fingers from the op (each finger found by its gate net and
  the unordered pair of its drain and source nets, reversed fingers minded), the coils from
  spice/match_values.spice, and Cc and C1 as drawn, at the MIM capacitance that the op gives at the
  corner (a cap corner moves them by about 12%); then a least-squares fit of the wiring
  capacitances and the NA conductance to the node voltages, and of gamma to the output noise, both on
  the grid points that lie more than 10% from either centre (25 of 35), and g3 from the 2.44 GHz gain
  at three levels (a describing function of the cubic);
- one run of the compiled model: the same .noise, .ac and two-tone transient, then two tones at 2.435
  and 2.445 GHz for 200 ns at 30 and 20 dB under the IIP3 that the cubic alone predicts.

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
| tt | 26.86 / 27.10, 17.70 / 17.83 | -24.2 / -25.3, -26.1 / -25.0 | 2.50 / 2.51, 3.18 / 3.15 | 0.238 / 0.166 | 0.252 | 1.49 | +3.74 | 3.09 |
| ss_cold | 26.80 / 26.98, 17.64 / 17.73 | -17.8 / -18.0, -16.5 / -16.5 | 2.30 / 2.31, 2.74 / 2.74 | 0.178 / 0.128 | 0.191 | 1.51 | +4.52 | 3.10 |
| ss_hot | 27.09 / 27.26, 17.72 / 17.80 | -18.1 / -18.4, -17.4 / -17.5 | 3.19 / 3.22, 3.81 / 3.79 | 0.171 / 0.121 | 0.181 | 1.64 | -2.06 | 3.09 |
| ff_hot | 25.85 / 26.17, 16.75 / 16.96 | -18.0 / -18.7, -17.3 / -16.8 | 2.65 / 2.62, 3.69 / 3.59 | 0.327 / 0.236 | 0.380 | 1.37 | +1.53 | 3.06 |
| ff_hot_1v62 | 24.95 / 25.23, 15.84 / 16.03 | -19.0 / -19.8, -17.8 / -17.4 | 2.69 / 2.67, 3.87 / 3.76 | 0.285 / 0.207 | 0.352 | 1.42 | +1.26 | 3.06 |

The card at tt from the same run (model.txt of the model bench), by the source of each parameter. coil_a and coil_b are the loss constants of spice/coil.spice, and g3 is in A/V3:

| Source | Parameters at tt |
|---|---|
| operating point | gm 65.48 mS, gmbs 11.16 mS, gds 4.51 mS, cgs 525.4 fF, cgd 172.6 fF, cgb 145.6 fF, csb 335.4 fF, cdb 258.6 fF, gm2 57.14 mS, gmbs2 6.88 mS, gds2 3.05 mS, cgs2 265.8 fF, cgd2 84.9 fF, csb2 129.2 fF, cdb2 103.8 fF, r_load 149.9 ohm |
| drawn | lg 9.883 nH, l1 11.373 nH, ls 0.523 nH, coil_a 4.173e+08, coil_b 4.744e-12, cc 5.454 pF, c1 1.166 pF |
| fitted | c_rfin 40.9 fF, g_na 0.238 mS, c_na 94.1 fF, c_nb 8.5 fF, c_ng 0.0 fF, c_ns 0.0 fF, c_mid 0.9 fF, c_out 83.4 fF, c_rfin_na 27.5 fF, c_nb_ng 55.2 fF, c_ng_ns 0.0 fF, c_ng_mid 80.1 fF, c_ns_mid 68.6 fF, c_mid_rfout 0.0 fF, gamma 1.494, g3 -0.5088 |

The amplifier is far more linear than the plan's estimate of -12 dBm: at -25 dBm the gate-source swing
of M1 is about 21 mV, and the source coil's feedback lowers the products further. ss_hot is the worst
corner, with RFOUT at 0.94 V (as at ff_hot_1v62) and RL at its high corner. `make iip3-check`
(doc/results/iip3-check.md, revision 03eceab) ran two tones through the extracted amplifier at the
five corners. The model reads 0.3 to 3.0 dB above the transistors at -20 dBm a tone. At tt, ss_cold
and ss_hot the transistors' IM3 slope is far from 3 (3.56, 3.73, and 4.04 then 2.07 at ss_hot), so
an intercept read off their products depends on the level. At ss_hot the transistors give -5.06 dBm
at -20 dBm a tone against the model's -2.06 dBm, which still leaves 10 dB to the -15 dBm limit.

## Open items

signoff/pending is empty, and CI prints it so. Every row and planted fault of the specification is
built, and every row is met at the five corners. What the figures above do not carry:

- `make crossings` (doc/results/crossings.md, revision 03eceab) meets every row at the 18 crossings
  but the enabled supply current, which the specification bounds at typical only: 6.20 mA with fast
  devices, 1.98 V, 85 C and the passives low.
- The layout caveats (gate resistance, antenna ratio, the PMOS mirror's centroids) are in the
  Layout section.
- The model's IIP3 reads high by up to 3.0 dB against the transistors (ss_hot). The datasheet
  gives the transistors' figure beside the model's where their IM3 slope is far from 3.
