# Bias cells

bias_gm is a self-biased beta multiplier that sets the current of M1 so that its gm holds over temperature. bias_mirror turns that current into the gate voltage of M1 through a replica, feeds it to NA through Rfeed, and makes the cascode bias VCAS. Both cells are xschem leaf cells in kit devices only.

## bias_gm

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| ENI | input | high enables, rail-to-rail CMOS from lna_power |
| ENIB | input | complement of ENI |
| IREP | output | 150 uA at tt sourced into the replica of bias_mirror (node near 1.18 V) |
| IVC | output | 50 uA at tt sourced into the VCAS generator (node near 1.2 V) |
| ITM | output | 1.5 uA at tt sourced into the one-shot capacitor of lna_power (0 to 1.2 V) |

The loop is MN1 (W 42, L 0.5) against MN2 (eight copies of MN1) with RB (res_high_po_2p85, L 8.48, about 1.1 kohm) under MN2, and a PMOS mirror of unit devices (W 24, L 1, 24 um^2). With a ratio of eight the loop runs near weak inversion, where the gm of MN1 is ln(8)/RB. MN1 runs near the current density of the replica, so the gm of M1 follows the gm of MN1. Each branch carries 75 uA at tt. MP3 (six units) gives IREP, MP4 (two units) gives IVC, and MP5 (W 7.5, L 4) gives ITM.

The start-up is level-sensitive. MN4 senses NGATE and pulls DEAD low once the loop runs. The pull-up of DEAD is MP8 (a diode) in series with MP9 (gate on NGATE), so it needs two PMOS thresholds and is off once NGATE is up. While DEAD and ENI are both high, MN5 and MN6 pull PGATE down. MP7 holds DEAD high in sleep, so the injection starts as soon as ENI rises. After start the pull-up stack carries 4 nA at ff_hot and MN5 is off.

In sleep MP6 pulls PGATE to VDD and MN3 pulls NGATE to VSS. MN6 opens the injection path, so no static path is left.

## bias_mirror

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | |
| VSS | ground | |
| IREP | input | replica current from bias_gm |
| IVC | input | VCAS generator current from bias_gm |
| NA | output | gate bias through Rfeed to the 50 ohm side of Lg |
| VCAS | output | gate of M2, filtered and decoupled |
| ENI | input | not used inside |
| ENIB | input | sleep pull-downs |
| FC, FCB | input | fast-charge switches, closed while FC is high |

MR1 is the replica of M1 (W 25, five fingers, L 0.15, so N = 28). M1 at L 0.15 carries about 8% more current for each 0.1 V on its drain, and in the amplifier its drain sits under M2 at about 0.39 V. A plain diode would hold MR1 at 0.73 V, so MR2 (the same size as MR1) is placed as a cascode under which MR1 sees the drain voltage of M1. MR2 takes its gate from IREP, which sits above VB by IREP times RX (about 3 kohm). The drain of MR1 then tracks the drain of M1 within 20 mV at every corner.

RFEED (res_high_po_0p69, L 10.6, 5.5 kohm) with the 9 pF of Cc gives 50 ns. CB is a 1 pF MIM on VB. MF1 shorts RFEED while FC is high, and MF4, a half-size dummy driven by FCB, takes back the charge that MF1 releases into NA when FC falls.

The VCAS generator is MC1 (W 4, L 0.15, M2 at its 12 uA per um) over RC (7.6 kohm), fed by IVC, so VCAS is 1.2 V at tt and the source of M2 sits at 0.30 V or more at every corner. RV (24 kohm) and CV (2 pF) filter VCAS. MF2 and MF3 form a transmission gate across RV. Both bypassed nodes charge from a current source into a diode, so neither passes its final value.

In sleep MS1 pulls VB to VSS, so NA discharges through RFEED, and MS2 pulls VCAS to VSS, which turns M2 off.

## Results

These figures come from plain ngspice runs made before the repository had its .spiceinit, so the kit was read without the HSPICE compatibility mode that the sign-off runs use. They can differ from the whole-amplifier figures by a few percent in current (see doc/notes/sizing-compat-mode.md).

The testbench is benches/cells/bias_cells.sp, run from the repository root. It joins both cells, drives ENI, ENIB, FC and FCB from ideal sources, puts 9 pF on NA, and loads NA with two copies of M1: one with its drain at 1.0 V, and one under a copy of M2 with 150 ohm to the supply. The second one is the current the amplifier gets. The deck is kept at tt. The other rows were run from copies with the .lib line, the supply and the temperature changed. The rows ss_cold, ss_hot and ff_hot include the kit's model files with res and cap parameters high (ss) or low (ff), since the kit's ss and ff sections keep them typical.

| Corner | M1 under M2 (mA) | gm (mS) | M1 at 1.0 V (mA) | IREP (uA) | IVC (uA) | ITM (uA) | VCAS (V) | M2 source (V) | Settle (ns) | Sleep (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4.20 | 62.8 | 6.92 | 149 | 49.6 | 1.54 | 1.205 | 0.389 | 121 | 0.09 |
| tt, 1.8 V, -40 C | 3.54 | 65.0 | 6.75 | 127 | 42.2 | 1.23 | 1.151 | 0.325 | 139 | 0.06 |
| tt, 1.8 V, 85 C | 4.78 | 63.5 | 7.11 | 169 | 56.0 | 1.82 | 1.264 | 0.449 | 115 | 1.3 |
| tt, 1.62 V, 27 C | 4.03 | 60.7 | 6.80 | 144 | 48.0 | 1.49 | 1.189 | 0.369 | 133 | 0.08 |
| tt, 1.98 V, 27 C | 4.36 | 64.6 | 7.03 | 153 | 51.0 | 1.57 | 1.219 | 0.406 | 112 | 0.11 |
| ss, 1.62 V, -40 C | 3.44 | 62.6 | 5.92 | 122 | 40.7 | 1.23 | 1.174 | 0.304 | 206 | 0.05 |
| ss, 1.62 V, 85 C | 4.64 | 64.1 | 6.40 | 164 | 54.3 | 1.82 | 1.282 | 0.424 | 127 | 0.94 |
| ff, 1.98 V, 85 C | 4.90 | 63.4 | 8.34 | 172 | 57.3 | 1.81 | 1.233 | 0.464 | 112 | 1.8 |
| ss_cold | 3.00 | 55.9 | 5.25 | 106 | 35.3 | 1.05 | 1.160 | 0.303 | 254 | 0.05 |
| ss_hot | 4.05 | 57.7 | 5.64 | 142 | 47.2 | 1.56 | 1.265 | 0.424 | 150 | 0.94 |
| ff_hot | 5.76 | 71.9 | 9.69 | 205 | 68.4 | 2.19 | 1.256 | 0.461 | 90 | 1.8 |

The gm is that of M1 under M2. Settle is the last exit of that current from 2% of its end value after ENI rises, with FC high for 200 ns. Sleep is the supply current of both cells from a transient, 3.5 us after ENI falls. The bias cells draw 352 uA at tt (core 150 uA, IREP, IVC and ITM).

With typical resistors the gm of M1 stays within 4% over process, temperature and supply. What remains is the corner of RB itself, which is 1.17 times nominal at ss_hot and 0.88 times at ff_hot, so the gm moves by -11% at ss_cold, -8% at ss_hot and +15% at ff_hot.

Further checks:

- Start-up: a 100 us supply ramp with ENI high ends within 0.01% of the on-state op at all eleven rows. Every op converged to the running state without a nodeset (gmin stepping, no transient fallback).
- With MN5 removed the loop stays dead after the enable edge, while the slow ramp still starts from leakage.
- Re-wake, counted from the start of the low pulse on ENI: 320 ns (tt) and 360 ns (ss_cold) after 5 ns low with no new FC pulse, 170 ns and 260 ns after 50 ns low with a new 200 ns FC pulse, and 450 ns and 520 ns after 50 ns low with none.
- With FC held high the current enters its 2% band after 120 ns at tt and 220 ns at ss_cold. The one-shot should therefore last at least 330 ns at ss_cold.
- The outputs stay saturated at 1.62 V (ss_cold, ss_hot, tt). IREP and IVC change by less than 1% from 1.0 to 1.3 V, and ITM by less than 0.5% from 0 to 1.2 V.
- Mismatch at tt, 40 seeded samples with the kit's mismatch switch on: the current of M1 under M2 has a sigma of 2.9%, IREP 1.6%, and the ratio of M1 to the replica 2.5%. The replica (3.75 um^2, fixed by the M1 finger) is the largest single term.

Not run here: lna_power (FC and FCB come from ideal sources), any noise analysis of the bias, extraction, and the whole-amplifier benches.
