# Power control cell

lna_power turns the external enable into the sleep lines ENI and ENIB and into the fast-charge pulse FC and FCB. EN passes an input inverter, an RC of res_high_po and MIM, and a Schmitt trigger, which together reject short pulses on both edges. A one-shot then holds FC high from the ENI rising edge until the timing capacitor C2, charged by ITM from bias_gm, reaches the threshold of a second Schmitt trigger. The pulse is C·V/I, so it follows the bias current like the nodes it charges and waits for a late bias. In sleep and after the pulse every node rests at a rail.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | 1.8 V CMOS, high enables |
| ITM | input | timing node, current from the bias_gm mirror, held at VSS in sleep |
| ENI | output | deglitched enable, up to 0.5 pF of switch gates |
| ENIB | output | complement of ENI, up to 0.5 pF |
| FC | output | high from the ENI rising edge to the end of the pulse, 0.2 pF |
| FCB | output | complement of FC, 0.2 pF |

## Circuit

Deglitch and enable drivers:

- MIN (N 1/0.15, P 2.5/0.25) drives R1 (res_high_po_0p35, L 14.5, 15.4 kohm) into C1 (11 by 11 um, 0.25 pF), a time constant of 3.8 ns.
- MTRIG is a six-transistor Schmitt trigger (stacks 1.8/0.25 and 0.6/0.15, feedback devices 0.42 wide) that switches near 0.63 and 0.36 of VDD. The hysteresis also sets a floor on the width of any pulse that gets through.
- MSPLIT makes the complement. MPRE1 and MPRE2 (N 1.5 um, P 4 um) give the internal lines SLEEP and AWAKE and drive MENI and MENIB (N 5 um in two fingers, P 24 um in four).

One-shot:

- MRESET (2/0.15) holds ITM at VSS while SLEEP is high. C2 is 18.3 by 18.3 um (0.68 pF). It was
  14.9 um (0.45 pF) until the blocking MIMs of band_switch joined what the one-shot charges (the
  note on the one-shot and the blocking MIMs in doc/notes), and the tables below were run with it.
- MSENSE is a Schmitt trigger with a weak PMOS stack (0.42/1), an NMOS stack of 2/0.15 and a long feedback NMOS (0.42/2). Its output TIMING_LOW is high while ITM is below the rising threshold of 0.80 V.
- MSET holds TIMING_LOW high while asleep, so a wake never depends on where the falling threshold of MSENSE lies.
- MNAND1 to MNAND4 form the NAND of AWAKE and TIMING_LOW. Two paths of two inverters give FC and FCB, with 2 um NMOS and 9 um PMOS at the outputs.

Every PMOS except MSENSE1 and MSENSE2 is L 0.25 to keep the leakage low at ff and 85 C. The rising threshold of MSENSE is set by MSENSE5 against MSENSE6 and moves with VDD less a threshold voltage. In every corner used here the slow process comes with the low supply, so the two shifts largely cancel and the threshold stays between 0.76 and 0.83 V, below the compliance of the ITM mirror. After the pulse ITM rises to VDD, where the mirror leaves saturation and its current falls to the leakage of MRESET.

## Results

These figures come from plain ngspice runs made before the repository had its .spiceinit, so the kit was read without the HSPICE compatibility mode that the sign-off runs use. They can differ from the whole-amplifier figures by a few percent in current (see doc/notes/sizing-compat-mode.md).

The testbench is benches/cells/power_cell.sp, run from the repository root at tt. The other corners (ss_cold, ss_hot and ff_hot) were run from copies that include the kit's model files directly, with res and cap high for ss and low for ff. ITM comes from a PMOS mirror (W 2, L 4) fed by 1.5 uA on its own supply, so the VDD current of the cell is read alone. EN is driven through 1 kohm with 1 ns edges, and the outputs carry 0.5 pF (ENI, ENIB) and 0.2 pF (FC, FCB). Supply currents come from transients.

The rejected width was found by bisection of a single pulse (nine steps between 1 and 14 ns). Edges are 10 to 90%.

| Corner | EN to ENI (ns) | Rejected high pulse (ns) | Rejected low pulse (ns) | FC pulse at 1.5 uA (ns) | Threshold (V) | ENI, ENIB edges (ns) | FC, FCB edges (ns) |
|---|---|---|---|---|---|---|---|
| tt | 6.5 | 5.3 | 5.8 | 250.1 | 0.800 | 0.47 | 0.49 |
| ss_cold | 9.8 | 8.3 | 8.1 | 289.7 | 0.828 | 0.70 | 0.75 |
| ss_hot | 8.5 | 7.0 | 7.7 | 265.4 | 0.757 | 0.59 | 0.62 |
| ff_hot | 4.5 | 3.7 | 4.2 | 212.4 | 0.765 | 0.39 | 0.39 |

Pulses of 3 ns, high from sleep and low while enabled, never reach ENI at any of the four corners, and pulses of 10 ns always pass (8.3 to 10.2 ns wide at ENI). Most of the pulse spread at a fixed 1.5 uA is the MIM corner (about 13% on C2), and the threshold adds -5.4 to +3.5%. With the ITM currents given in the Bias cells note (1.05 uA at ss_cold, 1.56 uA at ss_hot, 1.81 uA at ff, 1.98 V and 85 C) the pulse is 413 ns at ss_cold, 255 ns at ss_hot and 176 ns at ff_hot.

Low pulses on EN while enabled:

| Corner | 1 ns | 5 ns | 50 ns | ITM after 50 ns (mV) | FC pulse after 50 ns (ns) |
|---|---|---|---|---|---|
| tt | blocked | blocked | passes | -2.3 | 249.9 |
| ss_cold | blocked | blocked | passes | -1.5 | 290.2 |
| ss_hot | blocked | blocked | passes | -1.2 | 265.3 |
| ff_hot | blocked | passes, new pulse | passes | -3.1 | 212.2 |

We also drove a low pulse 0.06 to 0.08 ns longer than the rejected width at each corner, which gives the shortest ENI low pulse the trigger lets through (2.3 ns at ff_hot, 6.4 ns at ss_cold). ITM reached VSS every time. The following FC pulse read 0.4 to 1.7% short. Over it the testbench mirror gave 1.2 to 2.3% more current than before the first pulse, because the fast step of ITM kicks the gate of that mirror, so we take the shortfall as the testbench's.

Supply current of the cell:

| Corner | Enabled, after the pulse (nA) | Sleep (nA) |
|---|---|---|
| tt | 0.12 | 0.11 |
| ss_cold | 0.10 | 0.09 |
| ss_hot | 0.17 | 0.16 |
| ff_hot | 0.65 | 0.77 |

Sleep is averaged from 2 to 4 us after the disable edge and the enabled figure over 0.45 us ending 1.75 us after the enable edge. The deck in the repository averages sleep from 1 to 2 us after its own disable edge and reads 0.18 nA at tt.

In a 100 us supply ramp with EN tied to VDD, ENI ends at VDD and FC at VSS at every corner. With ITM on from the start of the ramp FC never rose above 10 mV. With the testbench ITM gated by ENI, FC gave one pulse at tt while VDD was near 0.87 V and then fell, and none at ss_cold.

Not run: mismatch, the cell joined to bias_gm, and the crossings.
